# Conversion bench run time

**What failed.** One transistor conversion at tt took 8.8 minutes of one CPU on the schematic core, against a budget of 5, and the extracted core is slower still: the first full runs on the drawn bias, cell and comparator took 15 to 25 CPU minutes each with the machine loaded, and two of the ss_cold conversions did not finish within signoff's time-out.

**Cause.** Almost all of the time goes into loading the transistor models at each Newton iteration (209 of 268 s in one profiled run), so the time follows the number of iterations. Three things inflated that number:

- ngspice sets trtol to 1 as soon as the deck holds XSPICE devices (it prints "Reducing trtol to 1 for xspice 'A' devices"), so the truncation error control runs seven times tighter than for an analog deck. The bridges and the co-simulated sequencer have no charge to truncate.
- The clock entered through a receiver cell that switched on both edges of every clock, although it drove nothing but the bridge to the sequencer. Each falling edge cost time steps and nothing else.
- The default relative tolerance of 0.1 %.

**Fix.** The control section sets `xtrtol=7`, which restores the analog default, and `reltol=2e-3`, and the clock drives the bridge directly. A larger maximum step (100 ns) and the KLU solver gave no gain, and Gear integration was slower.

## Short runs

The first 160 us of a conversion (start-up and the first trial) at tt and 0 nA on the extracted core, with `rusage` in a copy of the bench, run side by side on a loaded machine:

| Settings | Time points | Iterations | Analysis time (s) | INT − VRST at the first strobe (mV) |
|---|---|---|---|---|
| trtol 1 (forced), clock receiver, reltol 0.1 % | 36874 | 184101 | 373 | −2.45 |
| xtrtol 7 | 26018 | 103183 | 217 | −2.86 |
| xtrtol 7, no receiver | 25354 | 80335 | 169 | −2.02 |
| xtrtol 7, no receiver, reltol 0.2 % | 24954 | 76309 | 154 | −2.88 |

The residue moves by a few tenths of a millivolt between settings, against 3.1 mV for one LSB at INT.

## Codes before and after

| Input (nA) | −180 | −90 | 0 | +90 | +180 |
|---|---|---|---|---|---|
| Before (the bench of commit 7e140e0), extracted core | 13 | 70 | 127 | 185 | 243 |
| After, extracted core | 13 | 70 | 127 | 185 | 243 |

Both rows were run on the same drawn core at tt, the first with `signoff sim` on a copy of the configuration that names the earlier bench, the second in `signoff run signoff/stilmon.toml -j 5`.

## Full conversions

In the clean-clone `.ci/run` of commit 27dcc26, with eight conversions at once on eight cores and nothing else running, the conversions at tt took 869 s (+180 nA), 887 s (−180 nA), 1001 s (−90 nA), 1022 s (+90 nA) and 1130 s (0 nA) from the start of ngspice to its last output, and those at ss_cold 847 to 1145 s. Each ran on one core, so these are close to CPU time. The conversion at 0 nA has the most swaps and is the slowest.

**Open.** One conversion on the extracted core still takes 14 to 19 CPU minutes, against the budget of 5. The settings above gave a factor of about 2.4 on the first 160 us. What is left is mostly model evaluation on the edges of every clock, where the sequencer's outputs, the kit drivers and the cell's switches move together, so the next steps would be fewer devices switching on each edge in the bench, not looser tolerances. The mid-code conversions at tt and ss_cold came within about a minute of the bench's 20-minute limit in that CI run.
