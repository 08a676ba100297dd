# Comparator: probed nets after extraction

**What failed.** comp_settle gave no value on the extracted comparator. ngspice stopped with "no data saved for Transient analysis" at every corner.

**Cause.** The bench saves v(xdut.hold1) and v(xdut.hold2), and the decision bench also probes OUT1, OUT2, OUT3 and PLATE. The layout had no labels on these nets, so the extracted netlist named them net_..., and the saved vectors did not exist.

**Fix.** HOLD1, HOLD2, OUT1, OUT2 and OUT3 are labelled on their metal 2 lines and PLATE on its metal 3 wire, in the top cell and without pin shapes, so they stay inner nets. `signoff extract signoff/stilmon_comp.toml stilmon_comp` then wrote all six names into build/extracted/stilmon_comp.spice, and comp_settle was measured at all three corners.
