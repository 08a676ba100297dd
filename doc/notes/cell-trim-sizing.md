# Cell trim and sink ratio sizing

## What failed

The first sizing gave a mid-code sink of 193.96 nA against an up current of 200.0 nA at tt (cell_mismatch, nominal run). The trim sweep showed the cause: the main sink alone gave 0.908 of the feed in place of 0.92, and the fifteen trim units together gave 0.79 of their nominal 15 %.

## Cause

- The 15 % trim source was drawn 1 um wide against the 3.4 um diode units. The narrow device has a higher threshold, so a plain W/L ratio underestimates its current by about a fifth.
- The 0.92 main sink was sized by width alone. Within one model bin the threshold still moves with width, which cost another 1.3 %.
- The divider units had only 0.10 V of drain-source voltage, at the edge of weak-inversion saturation.

## Fix

- The VBNC stack grew from four to six series devices, which raised the sink mirror drain to about 0.29 V. The divider units were given half the W/L (0.84 um x 8 um in the present design) so their common source sits near 0.17 V, leaving about 0.12 V across them.
- The trim source width was set by simulation (1.2 um) and the main sink width as well (3.163 um). The cell_trim run then gave steps of 0.97 % to 1.03 % and a span of -7.8 % to +7.1 % at tt.
- The steps are about 0.93 % at ss_cold and 1.05 % at ff_hot, because the narrow trim source does not track the wide diode exactly. Monotonicity holds at every corner and crossing that was run.
