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

With these settings one conversion on the extracted core still took 7 to 10 CPU minutes, against the budget of 5. What is left is mostly model evaluation on the rising edge of every clock, where the sequencer's outputs, the kit drivers and the cell's switches move together: 25 of the 29 points of a mid-code clock fall in its first 20 ns (a time-point dump of the first 80 us).

## Parallel units, absolute tolerances and KLU

The schematic integrator now enters each group of parallel units as one kit device with `m`, and `mult` repeats the count because the kit scales its mismatch draw by `mult` alone. This covers the reset buffer's 20 NMOS and 10 PMOS output units, its two groups of three input units and its two PMOS diode units, so 80 transistors become 47 and the simulator solves 1700 equations instead of 1865. The circuit is the same. The bench also sets `abstol=1e-10` and `vntol=1e-5` and runs KLU.

We measured the first 80 us at tt and 0 nA on the extracted core with `rusage` in copies of the bench that stop at 80 us and then run on to the first strobe (115.5 us), through `signoff sim` on copies of signoff/stilmon.toml that name them. The counts are exact. The analysis times come from a machine shared with other runs, and only runs made side by side compare.

| Settings | Accepted points | Iterations | Analysis time (s) | INT − VRST at the first strobe (mV) |
|---|---|---|---|---|
| bench of commit 5ab0851 | 6959 | 24380 | 45.6 | −1.012 |
| parallel units merged | 6959 | 24379 | 44.6 | −1.012 |
| merged, abstol 100 pA, vntol 10 uV | 6957 | 23759 | 38.0 | −1.011 |
| as above, KLU | 6957 | 23759 | 44.9 | −1.011 |
| merged, abstol 1 nA, vntol 10 uV | 6966 | 24290 | 60.7 | −2.085 |
| merged, abstol 100 pA, vntol 100 uV | 6960 | 23850 | 70.8 | −1.011 |
| merged, chgtol 1e-13 | 6483 | 22692 | 47.4 | +0.263 |
| merged, chgtol 1e-12 | 6467 | 22659 | 43.7 | −3.684 |
| merged, gmin 1e-15 | 6961 | 24340 | 63.0 | −1.005 |
| merged, `bypass=1` | 7016 | 27156 | 32.0 | −1.866 |
| merged, largest step 250 ns | 6958 | 24478 | 38.6 | −1.006 |
| merged, clock as a repeated PWL without the corner at 3 ns | 5973 | 22267 | 43.0 | −2.327 |
| merged, abstol and vntol as above, clock from 49 us | 3555 | 14170 | 28.0 | −1.406 |
| merged, reltol 1e-3 | 7146 | 25486 | 65.2 | −1.058 |
| merged, reltol 2e-4 | 8442 | 31889 | 67.9 | −1.818 |
| merged, reltol 1e-4, chgtol 1e-16 | 18638 | 74922 | 180.1 | −2.120 |

`itl4=20` and `newtrunc` changed no count. The stop at 80 us restarts the step control, so these residues differ from those of the uninterrupted runs below (−1.012 against −1.154 mV for the bench). Side by side, the KLU copy took 75.8, 83.1 and 81.8 s to the first strobe where the Sparse copy took 101.5, 100.2 and 98.1 s, with the same points, iterations and residue. Its factor and solve times fall by 36 to 40 % and its load time by 16 %. The present bench against the merged copy with the two floors took 100.5 against 96.1 s and 122.9 against 112.0 s.

The residue at the first strobe is reproducible to about a millivolt, not to a tenth. Most settings that move the time points at the clock edges move it by 0.4 to 2.7 mV (reltol 1e-3 by 0.05 mV), and the tightest run (reltol 1e-4, chgtol 1e-16) lands 1.1 mV from the bench. We kept only the changes that leave the time points nearly as they were (the merge, the two floors and KLU), which move it by microvolts at tt and ff_hot and by 0.14 mV at ss_cold. The clock without the 3 ns corner saves about 5 % of the iterations in a window clock, and a clock that starts at 49 us (the sequencer is held in reset until 50 us) saves the 196 clocks before it. Both together, with the merge and the floors, gave −2.47 mV at the first strobe of a full conversion at 0 nA and turned the +180 nA code at tt from 243 into 244.

Full conversions, each from one `signoff sim CONFIG conversion --corner CORNER --at iin=...` with `rusage`, the two runs of a pair made side by side:

| Corner, input (nA) | Bench | Code | Accepted points | Iterations | Analysis time (s) | INT − VRST at the first strobe (mV) |
|---|---|---|---|---|---|---|
| tt, 0 | commit 5ab0851 | 127 | 59347 | 230825 | 628 | −1.154 |
| tt, 0 | merged, floors, KLU | 127 | 59155 | 221949 | 427 | −1.153 |
| tt, +180 | commit 5ab0851 | 243 | 46567 | 157081 | 569 | +348.970 |
| tt, +180 | merged, floors, KLU | 243 | 46548 | 154047 | 485 | +348.994 |
| ss_cold, 0 | commit 5ab0851 | 128 | 56601 | 221338 | 648 | +0.615 |
| ss_cold, 0 | merged, floors, KLU | 128 | 56594 | 215670 | 533 | +0.756 |
| ff_hot, 0 | commit 5ab0851 | 128 | 61432 | 328186 | 1023 | −5.116 |
| ff_hot, 0 | merged, floors, KLU | 128 | 58661 | 223189 | 538 | −5.120 |

The machine carried a load of 3 to 12 on eight cores during these pairs. At ff_hot the bench of commit 5ab0851 rejected 2983 points against 2038, and the new settings save a third of its iterations and half of its time. Earlier, with less load, the bench of commit 5ab0851 took 540 s (0 nA) and 363 s (+180 nA), and the merged copy with the floors but Sparse 487 s and 335 s.

**Open.** One conversion at tt still takes about 7 CPU minutes (427 s at 0 nA), against the budget of 5. What remains is the cost of each clock: about 18 points and 52 iterations even when no control line moves, and 29 points and 114 iterations in a window clock.
