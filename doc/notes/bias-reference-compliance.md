# Bias start-up against an ideal reference

**Seen in.** The first whole conversions drew 45 to 49 uA from VDDA between the end of the supply ramp and the release of the sequencer's reset, and the first conversion averaged 3.83 uW at tt and 0 nA. A bench of bias and cell alone on a 10 us ramp showed VBP at -15.9 V at 5 us, climbing back at about 1 V/us and crossing 0 V only at 20 us.

**Cause.** The reference diode conducts through its cascode, whose gate VBPC is made from a branch mirrored from VBP. While VDDA is low none of them conducts, and the bench's ideal 200 nA source, with nothing to stop it, charges the 10 pF of mirror gates on VBP to many volts below ground. The bias then has to recover from there, which took longer than the bench waited.

**Fix.** A real reference is a transistor output that cannot pull its pin below VSSA. The benches that ramp the supply (conversion, bias_dc) now carry a diode from VSSA to IREF standing for that compliance, which leaves the 200 nA unchanged once the bias runs. The bias alone now settles 10.8 us after the ramp at tt and 12.4 us at ss_cold (bias_dc), and with the cell attached VBNC still takes about 15 us to charge through its 100 nA branch. The conversion bench releases the reset 40 us after the ramp.

**Still open.** The bias has no start-up aid, so its start time is set by 100 nA charging the cascode gate lines. A start-up device that pulls VBPC low until VBNC has risen would cut it to a few us.
