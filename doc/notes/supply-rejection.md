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
