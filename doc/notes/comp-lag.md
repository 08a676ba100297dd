# Comparator lag at ff and 85 C

The input still integrates during the idle last window clock, so the comparator must settle on a residue that rises by up to 1.41 mV over the clock (+180 nA). Its lag λ, in clocks, gives a gain error of 0.5·λ·|Iin|/IFS LSB, and the plan budgets λ ≤ 0.5 clock at every corner.

## What failed

The first lag measurement used the decision bench's ramp case with the lag found by bisection: the start of the ramp is moved until the decision flips, and λ = 1 − (offset − start)/1.4 mV. On the schematic with stage sink widths of 8, 4 and 3 um the lag was:

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| λ (clocks), sinks 8/4/3 um | 0.50 | 0.46 | 0.57 |
| λ (clocks), sinks 16/32/12 um | 0.27 | 0.27 | 0.28 |

These figures come from short runs of the bisection with a 12-clock period, one run per corner, on the schematic (`signoff sim` on copies of the decision bench).

## Cause

When AZ falls and the plate moves from VRST to INT, the second stage rails and then has to slew back on its own sink, which was 0.4 uA. Most of the lag was that slewing, and it was longest at ff and 85 C.

## Fix

The stage sinks were widened to 16, 32 and 12 um (1.6, 3.2 and 1.2 uA from the 100 nA/um VBN mirror). The comparator is powered only for the last clocks of each trial, so the average analog power rises by about 0.2 uW, to about 2.85 uW at tt. The offset after auto-zero stayed between −0.01 and +0.21 mV in the same runs. The stage copies in the stability and noise benches were changed with it.

On the extracted comparator the falling ramp at ss_cold still lagged too much, and XS3 went on to 24 um (see Comparator lag after extraction). The decision bench prints `lag_clocks` (the larger of the rising and falling lags) and `ramp_errors` at every corner on the extracted comparator, and two project rows hold them to 0.5 clock and no wrong decision.
