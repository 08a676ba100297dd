# Code at 0 nA at ff_hot

**What fails.** With the swap charge cured, the conversion at 0 nA reads 128 at tt and ss_cold, but 130 in the first conversion and 129 in the second at ff_hot (clean-clone CI run of commit 97f5616, extracted bias, cell and comparator). The row `code_corners` (±4 LSB) is met, and the plan's goal of 128 at every corner is not. The model with the same run's ff_hot figures gives 128 in three conversions, and 129 only from +1 nA.

**Cause.** The comparator auto-zeros on VRST, and VRST at the end of the auto-zero is not the level that INT was reset to. VRST steps down by about 14 mV when the buffer turns off at the end of the reset and droops by a further 1 to 2 mV over the window, and the buffer drives it back within the first auto-zero clock. It then sits flat (within 0.1 mV over the last four auto-zero clocks at ff_hot), so the difference is a static one and not slow settling. From the CI run's saved waveforms, VRST at the end of the auto-zero sits below its level at the end of the reset by:

| Corner | VRST change from the end of the reset to the end of the window | VRST at the end of the auto-zero, against the reset level |
|---|---|---|
| tt | −15.0 mV | −0.34 mV |
| ss_cold | −9.9 to −11.1 mV | −0.24 to −0.32 mV |
| ff_hot | −15.7 to −15.9 mV | −2.85 mV |

At ff_hot the decision threshold therefore sits 2.85 mV (0.9 LSB) below the reset level, so a residue of −2.0 mV (trial 6 of the first conversion, code 130) and of −1.07 mV (trial 7 of the second, code 129) were both kept. The ideal residues there are −4.7 mV and −1.56 mV. The swap charge hid this before the cell's cure: its −105 fC at mid-scale took about one code off at ff_hot, and the code read 128.

The model takes one reset level for both the reset and the auto-zero, so it does not carry this term, and `model_agreement` (tt only, where the term is 0.1 LSB) does not see it.

**Where the offset comes from.** A DC sweep of the reset buffer alone at ff_hot (VRST on its own input, no load) gives an offset of −4.1 mV with the reset's boost current (250 nA in the VBN mirror) and −6.9 mV with the 60 nA of the auto-zero state, against −2.9 and −3.4 mV at tt. Below about 120 nA the offset at ff and 85 °C grows steeply as the current falls (−4.8 mV at 120 nA), and at ff and 27 °C or tt and 85 °C the two states differ by only 0.5 to 0.6 mV. Removing the gate clamps or the boost switch from the sweep moves nothing, so it is not the leakage of an off device. The reset level is taken in one state and the auto-zero level in the other, so their difference at ff_hot is the 2.85 mV above.

## Attempts

Each attempt was run as `signoff sim signoff/stilmon.toml conversion --corner ff_hot --at iin=0` with the extracted bias, cell and comparator, and the schematic integrator except in attempt 3, while two to six other simulation jobs ran.

| Attempt | Change | VRST at the end of the auto-zero, against INT after the release | First / second code | Analog power |
|---|---|---|---|---|
| before | buffer on VMID, 60 nA in the auto-zero state | −2.3 mV | 130 / 129 | 3.82 µW |
| 1 | buffer on a VMID sample taken in reset (the supply rejection fix) | −2.3 mV | 127 / 129 | 3.82 µW |
| 2 | as 1, with 120 nA in the auto-zero state and the same 250 nA in reset | −0.2 mV | 127 / 129 | 3.92 µW |
| 3 | as 1, on the drawn integrator (commit c8c54d4) | −1.2 mV | 129 (second) | 3.81 µW |

In attempt 3 the first conversion raises no VALID, so the bench reads the second alone. The drawn buffer's offset between its two states is smaller (VRST at the end of the auto-zero sits 1.9 mV below its reset level, against 2.85 mV on the schematic) and INT's residues still sit about 1.1 mV above their ideal values, so the code stays at 129.

Attempt 1 does not touch the offset, as expected, and its first conversion reads low because the sample is still settling (the sequencer now raises no VALID for it). Attempt 2 removes the offset from the threshold but the code stays at 129. The residue of every trial then sits about 1.3 mV above its ideal value at ff_hot (1.0 mV at tt). About 0.55 mV of that arrives in the first window clock after the release and about 0.75 mV builds up over the window. The cell's window charge at trial code 128 at ff_hot (+24 fC, +0.75 mV) and its sink excess there (Idn − Iup = 0.78 nA in the cell_windows bench, −0.77 mV over the 127 sink clocks) nearly cancel, so most of the excess is not traced yet. The ideal residue of the last trial at 0 nA is −1.56 mV, so 1.3 mV of excess plus the comparator's own offset put it at the threshold. Attempt 2 also costs 0.1 µW at ff_hot, where the analog power at −180 nA was 3.93 µW against the 4 µW row, and it cut the phase margin of the auto-zero loop at ff_hot from 71.8 to 64.0 degrees, so it was taken back.

**Fix.** Not found within the attempts. The code at 0 nA at ff_hot stays at 129, one code above the ideal, and `code_corners` (±4 LSB) is met. The untraced excess of about 1.3 mV on INT at ff_hot (1.0 mV at tt) is the next term to find, starting with the first-clock step, which the drawn integrator's net-step row bounds for the integrator's own lines.
