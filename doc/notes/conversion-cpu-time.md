# Conversion bench run time

**What failed.** One transistor conversion at tt took 8.8 minutes of one CPU on the schematic core, against a budget of 5, and the extracted core is slower still: the first full runs on the drawn bias, cell and comparator took 15 to 25 CPU minutes each with the machine loaded, and two of the ss_cold conversions did not finish within signoff's time-out.

**Cause.** Almost all of the time goes into loading the transistor models at each Newton iteration (209 of 268 s in one profiled run), so the time follows the number of iterations. Three things inflated that number:

- ngspice sets trtol to 1 as soon as the deck holds XSPICE devices (it prints "Reducing trtol to 1 for xspice 'A' devices"), so the truncation error control runs seven times tighter than for an analog deck. The bridges and the co-simulated sequencer have no charge to truncate.
- The clock entered through a receiver cell that switched on both edges of every clock, although it drove nothing but the bridge to the sequencer. Each falling edge cost time steps and nothing else.
- The default relative tolerance of 0.1 %.

**Fix.** The control section sets `xtrtol=7`, which restores the analog default, and `reltol=2e-3`, and the clock drives the bridge directly. A larger maximum step (100 ns) and the KLU solver gave no gain, and Gear integration was slower.

**Second fix.** Every corner of a pulse source is a breakpoint, and after each breakpoint ngspice cuts the step to a tenth of the distance to the next one and lets it grow again by about a factor of two a point. The clock's sharp falling edge therefore cost about ten points in every clock while nothing analog moved, since the sequencer uses the rising edge alone. The clock now rises in 1 ns, stays high for 2 ns and falls over the remaining 247 ns, so its only corners sit at the rising edge and at the sequencer's output edges, which follow 2 ns later. With the falling edge gone the largest step between edges could grow, and `tran` now allows 125 ns. The overrange runs use the same deck.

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

### Clock shape and largest step

The first 160 us of a conversion at tt and 0 nA on the extracted core of commit e0bbf66, run alone with `rusage` in copies of the bench (counts are exact; the times depend on the machine's load, which changed between runs):

| Settings (besides xtrtol 7, reltol 0.2 %) | Accepted points | Iterations |
|---|---|---|
| clock falls in 1 ns (bench of e0bbf66) | 24954 | 76307 |
| clock falls over 240 ns | 22279 | 66831 |
| clock falls over 240 ns, largest step 125 ns | 18842 | 60807 |
| as above with Gear integration | 23203 | 71069 |
| clock falls over 240 ns, `option bypass=1` | 22452 | 73594 |
| clock falls over 240 ns, trapezoidal damping `xmu` 0.4 / 0.49 | 22276 / 22280 | 65282 / 66789 |
| clock from a digital oscillator (d_osc), no analog clock | 12401 | 94512 |

The digital oscillator halves the time points but the sequencer's output edges then arrive after long steps, and the iterations rise (1189 points rejected, against 538 with the pulse). The first 80 us, all with the 125 ns largest step, for the length of the clock's high time:

| Clock (rise, high, fall) | Accepted points | Iterations |
|---|---|---|
| 1, 1, 240 ns | 8801 | 27508 |
| 1, 0.5, 248.5 ns | 7392 | 24987 |
| 1, 101, 148 ns | 7146 | 24397 |
| 1, 2, 247 ns | 6960 | 24326 |
| 1, 0.8, 248.2 ns | 6741 | 23609 |

The bench uses 1, 2 and 247 ns. The 0.8 ns high time is 3 % better only because its corner lands on the sequencer's output edge, which a change of the bridge or sequencer delays would move. A dump of the time points shows that between edges the driver outputs UP and DN alternate by 20 to 45 mV from one point to the next, which is the undamped mode of trapezoidal integration; the damping option did not change the number of points.

## Codes before and after the clock change

| Input (nA) | −180 | −90 | 0 | +90 | +180 |
|---|---|---|---|---|---|
| Bench of commit e0bbf66, extracted core (CI run of 27dcc26) | 13 | 70 | 127 | 185 | 243 |
| Bench and comparator of commit 0e2eaec, extracted core | 13 | 70 | 127 | 185 | 243 |
| CPU time of that run (user, s) | 422 | 524 | 588 | 538 | 430 |

The second and third rows come from five `signoff sim signoff/stilmon.toml conversion --corner tt --at iin=...` runs with `-j 1`, timed by `/usr/bin/time` around each, run at once beside seven decision-bench runs on eight cores. Commit 0e2eaec also widened the comparator's first stage (see Comparator: falling lag at ss, 85 C and 1.62 V).

## Full conversions

In the clean-clone `.ci/run` of commit 27dcc26, with eight conversions at once on eight cores and nothing else running, the conversions at tt took 869 s (+180 nA), 887 s (−180 nA), 1001 s (−90 nA), 1022 s (+90 nA) and 1130 s (0 nA) from the start of ngspice to its last output, and those at ss_cold 847 to 1145 s. Each ran on one core, so these are close to CPU time. The conversion at 0 nA has the most swaps and is the slowest. With the bench of commit 0e2eaec one conversion at tt takes 7.0 to 9.8 CPU minutes (table above). In the clean-clone `.ci/run` of commit b7be29b, eight at once on eight cores, the eleven conversions took 431 to 865 s from the start of ngspice to its data file (tt 458 to 779 s, ss_cold 431 to 683 s, ff_hot 611 to 865 s), and the whole `.ci/run` 1423 s.

**Open.** One conversion on the extracted core still takes 7 to 10 CPU minutes, against the budget of 5. What is left is mostly model evaluation on the rising edge of every clock, where the sequencer's outputs, the kit drivers and the cell's switches move together: 25 of the 29 points of a mid-code clock fall in its first 20 ns (a time-point dump of the first 80 us). Not tried yet: the reset buffer's 20 NMOS and 10 PMOS output units in the schematic integrator could be simulated as one device each with a multiplier (28 of the 335 transistors the simulator evaluates), which changes no electrical figure.
