# Cell recovery after OUT at a rail

## What fails

cell_steering holds OUT at 0.1 V and at VDDA - 0.1 V for 64 us with UP and DN alternating, then returns OUT to mid-rail with one path steered to it. The cell is meant to be back within 0.1 % of its currents within one clock (250 ns). It is not.

| Run | Low hold, then DN | Low hold, then UP | High hold, then UP | High hold, then DN |
|---|---|---|---|---|
| tt, first full run, 8 x 1 um cascodes | 2.67 us | not measured | not measured | not measured |
| tt, 2 x 0.5 um cascodes, cascode gates decoupled | 2.62 us | 0.59 us | 5.20 us | 5.99 us |
| tt, 4 x 1 um cascodes, larger divider units (present design) | 3.66 us | 0.99 us | 4.99 us | 6.13 us |
| present design, ss_cold | 3.51 us | 1.01 us | 4.79 us | 5.89 us |
| present design, ff_hot | 4.10 us | 1.06 us | 5.48 us | 6.77 us |

The steering charge, the output range and the static currents all pass in the same runs.

## Cause

With OUT at 0.1 V the sink cannot draw its current through a cascode, so its mirror devices fall into triode. With OUT near VDDA the up source does the same. A matched device in triode takes up to half its gate area (about 1.3 pF for the PMOS pair) as gate-drain capacitance, and the charge it exchanges lands on the mirror gate line. The lines are held only by the diodes that set them, about 3 uS at 200 nA, against several pF of gate, so they settle with a time constant of 1 to 3 us. VBP is shared by the reference, the feed and the up source, which is why the high hold also disturbs the sink afterwards.

The first run also showed a second path. The output cascodes, pulled into triode, kicked VBNC and VBPC by about 20 mV, and those lines are made from 100 nA branches. Smaller output cascodes and 0.5 pF of MIM decoupling on each cascode gate in the cell cut that kick to about 1 mV, which brought the low-hold recovery into UP to 0.59 us. The present 4 um x 1 um cascodes were chosen for their matching, and they and the larger divider units (more gate on the diode node) give back part of that gain.

## Fix

None yet. Stiffer gate lines need current far beyond the 4 uW budget (a 50 ns time constant on a few pF needs about 60 uS, or several uA). The fix to try next keeps the matched devices in saturation while OUT is out of range, by diverting the source current into its dump branch through a clamp referenced to the cascode bias. A clamp of that kind needs about 0.3 V between its off and on states to keep its leakage under 0.1 % of 200 nA, so the mirror drains must then sit about 0.45 V from their rails, which the 1.62 V supply still allows.

In the converter the cell idles for eight clocks (2 us) between the last steering clock of one trial and the first of the next, so most of the settling falls outside a window, but a trial that follows a rail excursion still starts with an error of a few tenths of a percent.
