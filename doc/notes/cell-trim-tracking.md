# Cell trim span across corners

## What failed

The cell_trim runs at tt, ss_cold and ff_hot put code 15 at +7.0 %, +6.6 % and +7.3 % of mid code, against the project's row of at least +7 %. Code 0 sat at -7.9 %, -7.5 % and -8.3 %, and the steps ranged from 0.93 % to 1.07 % over the corners and the four crossings. Only ss_cold failed outright, but tt met the row with no margin.

## Cause

The 15 % trim source was three series devices of 1.2 um x 19.1 um, mirrored from diode units of 3.4 um x 14.6 um. The narrow device has its own threshold shift with width, so its share of the diode current moved by about 10 % from ss to ff. Every trim unit inherits that share, so the whole span scaled with it. A nominal step of exactly 1 % also left code 15 at +7 % with nothing to spare.

## First fix, rejected

We first built the trim source from diode units, eleven in series and two parallel pairs in series with them. It tracked well (steps 1.058 % to 1.099 % over the corners and crossings), but it hung about 745 um^2 of gate on the diode node against about 360 um^2 before. In cell_steering at tt the diode node then settled with a time constant near 3 us in place of 0.6 us, and the sink was still 0.44 % off 8 us after OUT had been held at 0.1 V (about 12 us to reach 0.1 % by extrapolation), so the bench found no recovery event and stopped. Its steering figures were unchanged.

## Fix

- The trim source is six series devices of 2 um x 16.1 um. A sweep of the width at fixed ratio showed that most of the drift is gone at 2 um (the mean step moves by about 3 % from ss_cold to ff_hot, against 10 % at 1.2 um and 1 % with diode units), at about 193 um^2 of gate.
- The length gives each of the fifteen divider units about 1.07 % of the feed, so code 15 keeps at least 0.37 % of margin over +7 % at every corner and crossing. The largest step stays under 1.12 %.
- The main sink was narrowed from 3.163 um to 3.148 um so that mid code still gives Idn within 0.05 % of Iup at tt.

## Results

All figures are from the schematic with estimated wire loads (cell_trim).

| Corner | Step, least and largest (%) | Code 0 (%) | Code 15 (%) | Code 8 against Iup | Monotonic |
|---|---|---|---|---|---|
| tt | 1.067 to 1.091 | -8.55 | +7.55 | 1.0000 | yes |
| ss_cold | 1.054 to 1.074 | -8.44 | +7.44 | 0.9959 | yes |
| ff_hot | 1.079 to 1.105 | -8.65 | +7.64 | 1.0036 | yes |
| ff, 85 C, 1.62 V | 1.079 to 1.106 | -8.65 | +7.64 | 1.0035 | yes |
| ss, 0 C, 1.98 V | 1.052 to 1.073 | -8.44 | +7.43 | 0.9960 | yes |
| ss, 85 C, 1.62 V | 1.045 to 1.065 | -8.37 | +7.37 | 0.9956 | yes |
| ff, 0 C, 1.98 V | 1.090 to 1.119 | -8.74 | +7.73 | 1.0046 | yes |

With 30 fixed-seed samples at tt (cell_mismatch), Iup - Idn had a mean of -0.73 nA and a sigma of 2.37 nA, so the 3-sigma bounds are -7.83 nA and +6.37 nA against the specification's +-12.5 nA.

In cell_steering at tt the steering charge is -0.003 fC per swap, the current changes by 0.023 % over VDDA/2 +- 120 mV, and the cell draws 615 nA with UP static and 539 nA while alternating. The extra gate on the diode node still costs some recovery after a rail hold (see Cell recovery after OUT at a rail). The low hold followed by DN now takes 5.42 us against 3.66 us, and the worst of the four cases is 6.78 us against 6.13 us.
