# Idle clock at the end of the window

**What failed.** With window clock 0 idle, the last window clock (trial clock 261) was always an up clock, because bitrev8(255) = 255 is never below n − 1. The comparator decides in that clock, so INT rose by 1.56 mV while it amplified the residue. At +90 nA and tt, trial 7 tested code 186 with a residue of +0.8 mV at the strobe, but the comparator's output was still settling when LATCH rose and the bit was dropped, so the code was 185 against an ideal 185.6.

**Fix.** The idle clock moved to the end of the window. In window clock k from 0 to 254 the sink is on when n − 1 > bitrev8(k), and the up source otherwise. Window clock 255 is idle, so only the input current still moves INT during the decision, and the counts stay n − 1 sink and 256 − n up clocks. The sequencer test now checks that UP and DN are both low from the fall of AZ until LATCH, that one of them is high in the first window clock, and that an ideal integrator whose comparator lags by 0.6 clock converts ratio 0.004 (ideal 128.512) to 129. The old RTL gives 128 there and fails the test.

## Codes at tt

| Input (nA) | −180 | −90 | 0 | +90 | +180 |
|---|---|---|---|---|---|
| Ideal | 12.8 | 70.4 | 128 | 185.6 | 243.2 |
| Idle clock first, schematic (CI run of commit 44c7577) | 13 | 70 | 128 | 185 | 243 |
| Idle clock last, schematic | 13 | not finished | not finished | 186 | 243 |
| Idle clock last, extracted bias, cell and comparator | 13 | 70 | 127 | 185 | 243 |

The schematic runs with the idle clock last were made with `signoff sim signoff/stilmon.toml conversion --corner tt --schematic` with the bench as it was then, before the comparator sinks were widened to their final sizes, and the runs at −90 nA and 0 nA hit the bench's time limit on a loaded machine. The extracted row is from the clean-clone `.ci/run` of commit 27dcc26, in which the cell's remaining steering charge (−0.41 fC a swap, see Cell steering charge after extraction) takes about 1 LSB off the code at mid scale, where a window has the most swaps.
