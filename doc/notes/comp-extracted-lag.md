# Comparator: lag after extraction

**What failed.** On the extracted comparator the decision bench gave ramp_errors = 1 at ss_cold, where the falling ramp was decided high. The schematic gives 0 at every corner. The runs were `signoff sim build/comp/decision.toml comp_decision --corner ss_cold --out build/comp/decision_ss_cold -j 1`, with and without `--schematic` (configuration as in Comparator layout, Decision bench).

**Cause.** The falling case starts 0.9 mV above the trip point and ends 0.5 mV below it at the strobe, at 1.4 mV a clock, so IN crosses the trip point 0.357 clock before the strobe and any larger lag flips the bit. A copy of the bench that also bisects the falling ramp gave, at ss_cold, a falling lag of 0.367 clock extracted against 0.274 clock on the schematic (rising: 0.338 and 0.268). The miss is therefore about 0.010 clock. The extra lag comes from capacitance that the schematic does not carry. With Magic's wiring capacitance on OUT1 to OUT3 left out of the extracted netlist the falling lag was 0.319 clock, and with that on HOLD1, HOLD2 and PLATE left out it was 0.324 clock. The largest parts are fixed by the devices themselves: the bottom plates of XC0 (12 fF on PLATE) and XC1 (about 3 fF on OUT1), the metal 4 over metal 3 that Magic adds in parallel with XC0 and XC1 (42 fF and 7.5 fF), and the coupling of each sink drain to its own gate. The stage wires are a few um of metal 2 each, so shorter routing cannot recover 0.010 clock with margin.

**Fix.** Only more stage current recovers it. With the XS3 sink widths edited in the extracted netlist and the same bench copy, 18 um gave a falling lag of 0.346 clock at ss_cold with an offset of 0.09 mV, 24 um gave 0.337 clock and −0.24 mV, and 36 um gave 0.355 clock and −1.22 mV, because the latch input stage's trip point moves away from the level at which the second stage auto-zeros. A wider XS1 (24 um) gave 0.321 clock but moved the offset to 0.82 mV. At 24 um the same copy gave 0.315 clock and −0.28 mV at tt and 0.323 clock and −0.16 mV at ff_hot. XS3 is now 24 um (four fingers of 6 um, in the same area), and the decision bench finds the falling lag as well as the rising one and prints the larger as `lag_clocks`.
