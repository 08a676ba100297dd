# Supply rejection of the reference

**What failed.** INT is reset to VRST at the start of every trial, and the comparator auto-zeros on VRST just before the strobe. The reset buffer copied VMID to VRST both times, and VMID is VDDA/2 from the bias's symmetric stack, with its decoupling split equally to both rails. A change of VDDA between a trial's reset and its auto-zero therefore moved the decision threshold against INT's reset level by half of it, and 6.25 mV of change is one LSB. Conversions at tt with 10 mV peak of VDDA ripple between 7 and 300 kHz moved by −2 to +3 LSB at code-centre inputs, and did not move at 1 and 5 kHz, where the supply barely changes within one 66 µs trial (design review, revision D, finding R5-11).

**Fix.** The buffer no longer follows VMID itself. An nfet switch (XMH, gated by the reset switch's own drive RSTD) copies VMID onto a 1 pF MIM capacitor (HELD) while RST is high, and the buffer's follower gates sit on HELD. INT's reset level and the level that VRST is driven back to for the auto-zero now come from the same sample on a VSSA-referenced capacitor, so the supply can move within the trial without moving the threshold. A half-size dummy on HELD, gated by the later DN drive, takes the switch's channel charge. The switch is an nfet alone, because a pfet's well would tie the sample to VDDA.

The sample is empty at power-up. Each reset shares HELD with VMID's 1.6 pF and VMID then recovers from its 9 nA stack in a few µs, so the sample reaches VMID over the resets of the first conversion. That conversion's reset levels differ from mid-rail by tens of mV in its first trials, which reaches INT through the sensor's 100 MΩ, and at ff_hot and 0 nA it read 127 against 129 in the next one. The sequencer therefore loads no code and raises no VALID for the first conversion after reset (the note on the power-up state).

## Supply-step bench

`benches/integ_supply.sp` runs three trials of the control table on the bias, the integrator and the comparator, with the VMID sample started where an earlier reset leaves it. VDDA steps by +20 mV and by −20 mV (the swing of 10 mV peak ripple) 100 clocks into the third trial's window, between its reset and its auto-zero. The bench prints VRST at the end of the auto-zero minus INT just after the release, with and without the step, and `threshold_shift_mv` is the difference. The project row `supply_threshold` holds it within ±0.5 mV (0.16 LSB) at every corner.

| Corner | Threshold against INT, no step | Shift, before (buffer on VMID) | Shift, after (VMID sample) |
|---|---|---|---|
| tt | −0.09 mV | ±9.94 mV | −0.107 / +0.108 mV |
| ss_cold | −0.08 mV | ±9.93 mV | −0.092 / +0.094 mV |
| ff_hot | −2.68 mV | +9.50 / −9.52 mV | −0.156 / +0.163 mV |

The "after" figures are `signoff sim signoff/stilmon.toml integ_supply --corner C` on commit d07f85f, schematic integrator with the extracted bias and comparator. The "before" figures are the same generated decks with the integrator of commit e6b2fcb put back, run by hand with ngspice. The remaining shift is about 0.5 to 0.8 % of the step, from the buffer's own supply rejection.

## Ripple runs

`make ripple` runs the conversion on transistors with a sine of 10 mV or 20 mV peak on VDDA from the release, at code-centre inputs (0 nA is code 128.0, +90.625 nA is code 186.0), three conversions a run, of which two report a code.
The runs below are `make ripple` on commit d07f85f (from 05:04 to 06:10 UTC, four at a time, with two other design jobs' simulations on the machine), with the extracted bias, cell and comparator and the schematic integrator. The codes without ripple come from the same bench and configuration (`signoff sim benches/outside_ci.toml conversion --at conversions=3`), run beside them.

| Corner | Input (ideal code) | No ripple | 1 kHz | 7 kHz | 30 kHz | 100 kHz | 300 kHz | 1 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 0 nA (128) | 128, 128 | 128, 128 | 128, 128 | 129, 128 | 128, 128 | 129, 130 | 129, 129 |
| tt | +90.625 nA (186) | 186, 186 | 186, 186 | 186, 186 | 186, 186 | 186, 186 | 187, 186 | 185, 185 |
| ss_cold | +90.625 nA (186) | 187, 186 | 187, 186 | 187, 186 | 187, 187 | 186, 186 | 187, 186 | 185, 185 |

Each cell gives the two reported codes of a run with 10 mV peak. With 20 mV peak at tt and 0 nA the codes were 128, 128 at 7 kHz and at 100 kHz. The ss_cold input sits on a code edge without ripple (187 then 186), so only its 1 MHz result, two codes away from 187, is a clear move.

The goal of at most half an LSB for 10 mV from 1 kHz to 1 MHz is met to 7 kHz and missed from 30 kHz up, by up to 2 LSB at 300 kHz. These moves are not the VMID path. The comparator's first stage is a current-limited inverter whose PMOS input is referred to VDDA, so its trip point follows VDDA. The auto-zero stores the trip point at the end of clock 260, and the strobe follows one to two clocks later. A hand-run deck of the extracted comparator alone at tt (plate and input at mid-rail, auto-zero as in the control table, VDDA stepped by 10 mV 50 ns after AZ falls) moved the first stage's output as much as an input change of about −11 mV would, so the comparator's threshold moves about one for one with VDDA between auto-zero and strobe. With 10 mV peak of ripple, VDDA changes within those 250 to 500 ns by about 1 mV at 30 kHz (0.3 LSB), 7 mV at 300 kHz and up to 15 mV at 1 MHz.

### On the drawn reset buffer

The worst cases above were run again on commit cc9a93a, whose reset buffer is drawn compact with shorter shunts, a larger reservoir and more boost, with the whole converter on the extracted macro: six ripple runs (16:51 to 17:59 UTC, three at a time, beside five runs of `make crossings`), then the three inputs without ripple (17:57 to 18:38 UTC, nothing else on the machine). Each ran as `signoff sim benches/outside_ci.toml conversion --at conversions=3` with the ripple as `--at` parameters.

| Corner | Input (ideal code) | No ripple | 300 kHz | 1 MHz |
|---|---|---|---|---|
| tt | 0 nA (128) | 128, 128 | 129, 127 | 129, 129 |
| tt | +90.625 nA (186) | 186, 186 | 187, 186 | 185, 185 |
| ss_cold | +90.625 nA (186) | 186, 186 | 187, 187 | 188, 188 |

The largest move is still 2 LSB, now at ss_cold and 1 MHz, and at tt and 300 kHz it is 1 LSB. The 1 kHz to 100 kHz runs were not repeated.

## Comparator with an nfet-input first stage (not merged)

The cure lies in the comparator. One attempt, on the branch comp-nfet-input (commit 38c7f6a), rebuilt the first stage with an nfet input whose source is on VSSA and a pfet load whose gate comes from a pfet diode on the same header, fed from the held bias, so the trip point is referred to VSSA and the stage current does not move with VDDA. A short bisection bench of the comparator alone (auto-zero, then a 10 mV VDDA step 50 ns after AZ falls) found the threshold shift at ±10.0 to ±10.6 mV before and ±0.09 to ±0.10 mV after, at every corner, on the extracted comparator. A conversion at tt and 0 nA with 10 mV at 300 kHz read 128, 128 (129, 130 before), and with 1 MHz still 129, 129, so a second path remains at 1 MHz.

The attempt was not merged, because on it the stability run at ff_hot gives no figure (the auto-zero loop of the reset buffer reads 40.8 dB at 10 GHz, a solver effect that the schematic stage does not show), the planted header fault is no longer caught by any row, and the comparator's offset moved to +0.74 mV at ss_cold and −0.63 mV at ff_hot, where the decision bench's ±0.5 mV cases fail. The lag, noise, settling and ramp rows were met on it. The ripple goal therefore stays open with the figures above, after this attempt and the VMID sample.
