# Comparator: planted header fault on the drawn stages

**What failed.** The planted fault comp_header_length entered the stage header 5 um long in the stage schematic. Once the noise bench placed the drawn stage cells, that patch no longer reached the netlist that the bench simulates, so the noise row could not catch it. Drawing the header 5 um long as well, and remaking every layout in the patched copy, stopped `make layout` in `layout/stilmon_comp.py` with "metal 2 of AZS and HEADB meet at (32.26, 10.50)".

**Cause.** The longer header widens the stage to the left, so the HEADB riser of XS1 lands on the AZS riser in the comparator's channel. The channel check refuses the layout, as it should for a real short.

**Fix.** The patch now enters and draws the slip in both the schematic and `layout/stilmon_comp_stage.py`, whose header grows to the left from a fixed right end. The fault's build remakes only the two stage cells, which the noise bench reads, and not the comparator. On a patched copy of commit 496f7a3, `signoff sim signoff/stilmon.toml comp_noise --corner tt` read 1841 uV rms against 500 uV, with a first stage gain of 9.6 against 29.1, on the extracted stages. signoff's own fault check was not run, because it first runs every row of the configuration on a clean copy.
