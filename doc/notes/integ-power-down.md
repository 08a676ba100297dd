# Buffer power-down

## FVF kept itself alive

- Seen: integ_reset gave 326 nA with BUF_EN low at tt, and 0.43 uA in an operating point with BUF_EN low.
- Cause: with the feed current gone, the follower joined the FVF drain to its source, so the shunt device became a diode and kept drawing current through the input units and the mirror diodes.
- Fix: the shunt sources open through switches when the buffer is off. SA and SB then float up and the input units turn off.

## Clamps made a path through the input units

- Seen: the first clamp scheme (FVF drains to VSSA, mirror diodes to VDDA) drew 10 to 50 uA with BUF_EN low.
- Cause: the follower, still biased from VMID, tied SA to the grounded drain, so the input units conducted from the clamped PA node to ground.
- Fix: the drain clamps were replaced by the shunt source switches above.

## Inverter leakage at ff_hot

- Seen: 252 nA with BUF_EN low at ff_hot, and 756 nA average.
- Cause: 0.15 um inverters with 1 to 4 um PMOS leak tens of nA each at ff and 85 C. The RST drivers leak the most, because RST is low for 257 of 263 clocks.
- Fix: logic and driver devices use 0.35 to 0.5 um channels. Off current is now 0.48 nA at ff_hot.

## Turn-off order

VRST must not move while the comparator samples it. The feeds fade through a weak PB pull-up, and all stages are cut together about 50 ns later by OFFD, so that neither output device outlives the other. VRST moves by less than 0.01 mV in the first 2 ns at every corner and by 0.3 to 3 mV within 100 ns.
