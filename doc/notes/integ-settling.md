# Reset settling of INT

Every failure below was seen in integ_wakeup, which times INT to within 0.3 mV of its final value after a 0.5 V or 0.8 V step of either sign.

## Switch too narrow at ss_cold

- Seen: a 24 um NMOS with a 24 um PMOS settled the +0.5 V step in 1569 ns at ss_cold, and the +0.8 V step in 1616 ns.
- Cause: at 1.62 V and 0 C the PMOS is off near mid-rail and the NMOS has about 0.1 V of overdrive, with its source on VRST for a positive step. INT then drains through a saturated, nearly subthreshold device.
- Fix: the NMOS grew to 128 um (a trial at 256 um gained only 70 ns and raised the INT drift at ff_hot to 0.44 mV). The PMOS stays as wide for leakage balance.

## Buffer output resistance

- Seen: with the switch fixed, the linear tail still had a time constant near 190 ns at ss_cold, and integ_reset gave 2.6 kOhm for the buffer alone.
- Cause: a single-stage class-AB follower has a closed-loop output resistance of n U_T / (2 I_out), so the last millivolts settle with (R_switch + n U_T / 2 I_out) times 37 pF. The current budget caps I_out.
- Fix: RST raises the bias from 60 nA to 250 nA while INT is on VRST, and the auto-zero phase runs at the low level. The average current stays the same, and the buffer output resistance in reset fell from 3.4 to 2.9 kOhm at ss_cold.

## VMID kick with the bias block

- Seen: once stilmon_bias replaced the stand-in VMID, ff_hot settled in 1665 to 1743 ns, with VMID 1.4 mV low and recovering in about 1 us.
- Cause: at wake-up the FVF source nodes fall by about 0.33 V and pull charge out of VMID through the gates of the VMID-side units. VMID has 1.6 pF of decoupling and a high-impedance stack, so it recovers slowly and VRST follows it.
- Fix: the input units shrank from 2 x 0.5 um to 1 x 0.5 um, and a shorted 1 x 0.15 um NMOS gated by EN returns about 1 fC on the same edge. ff_hot now settles in 455 to 595 ns with VMID within 0.3 mV.
