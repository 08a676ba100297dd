# Comparator: falling lag at ss, 85 C and 1.62 V

**What failed.** At the corner crossing ss, 85 C, 1.62 V the decision bench on the extracted comparator decided the falling ramp case high (`ramp_errors = 1`). The falling lag found by bisection was 0.369 clock, and that case flips for any lag above 0.357 clock (it starts 0.9 mV above the trip point and ends 0.5 mV below it at the strobe, at 1.4 mV a clock). The project row `comp_ramp_errors_temperature` (each locked corner at 0 C and 85 C) showed it in the clean-clone CI run of commit 27dcc26, at ss_cold with 85 C.

**First suspect, ruled out.** The same bench printed VBN 6.4 mV off its quiet level 100 ns after the comparator's enable went low. The bisection runs two 12-clock trials and lets the second decide, so the hold capacitors of the second trial might have sampled a VBN that had not settled after the first. A copy of the bench with 24-clock trials (17 clocks off between them instead of 5) gave the same falling lag, 0.369 clock, and the same wrong decision (`signoff sim` at ss_cold with `--at temp=85`, one run). The stages are simply slower there.

**Cause.** The stage sinks mirror VBN at 100 nA/um, so their currents hold over temperature, but at 85 C and ss the input pfets run with less gain for the same current and the stage outputs move the same extracted capacitance, so the lag through the three stages grows. The extracted comparator carries the parasitics listed in Comparator: lag after extraction.

**Attempts.** Sink widths were edited in a copy of the extracted netlist (and of the schematic, so that the extraction still matched it), and the decision bench run at ss_cold with 85 C, one run each:

| Change | Offset (mV) | Rising lag (clocks) | Falling lag (clocks) | Ramp errors |
|---|---|---|---|---|
| none (XS1 16, XS2 32, XS3 24 um) | −0.09 | 0.345 | 0.369 | 1 |
| XS2 40 um | +0.17 | 0.339 | 0.358 | 1 |
| XS2 48 um | +0.64 | 0.332 | 0.351 | 0 |
| XS1 20 um | −0.10 | 0.327 | 0.339 | 0 |
| XS1 24 um | −0.07 | 0.306 | 0.316 | 0 |

The first stage sets the lag more than the second, and widening it leaves the offset in place, while a wider second stage moves the offset. With XS1 at 20 um the same netlist copies gave no wrong decision at any locked corner at 0 C, nominal and 85 C (worst falling lag 0.339 clock, offsets −0.10 to −0.33 mV).

**Fix.** XS1's sink is 24 um, two fingers of 12 um in the same place in the layout (the pfet row moves up by 4 um; the block's area did not change). The comparator draws about 0.8 uA more while it is on, 7 clocks of 263, so the analog power rises by about 0.04 uW. The stage copies in the stability and noise benches follow it.

**Result on the drawn comparator.** DRC and LVS pass (`signoff run signoff/stilmon_comp.toml`). The decision bench on the extracted layout, with `signoff sim signoff/stilmon.toml comp_decision` at the three corners and at 0 C and 85 C (commit 0e2eaec):

| Corner | Offset (mV) | Rising lag | Falling lag | Ramp errors |
|---|---|---|---|---|
| tt | −0.18 | 0.246 | 0.268 | 0 |
| tt, 0 C | −0.21 | 0.248 | 0.248 | 0 |
| tt, 85 C | −0.10 | 0.288 | 0.293 | 0 |
| ss_cold (0 C) | −0.04 | 0.286 | 0.314 | 0 |
| ss, 85 C, 1.62 V | −0.02 | 0.302 | 0.329 | 0 |
| ff_hot (85 C) | −0.14 | 0.265 | 0.268 | 0 |
| ff, 0 C, 1.98 V | −0.25 | 0.217 | 0.220 | 0 |

The fixed cases were all decided correctly. The falling case at ss, 85 C and 1.62 V now has 0.028 clock of margin.
