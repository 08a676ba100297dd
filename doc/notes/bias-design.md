# Bias design

stilmon_bias turns the 200 nA reference into the gate lines of the current cell and into two general biases. Every branch is a copy of the reference through the PMOS mirror gate VBP, so nothing in the block is self-biased.

## Reference and mirrors

The reference is two PMOS units of W = 7.5 um and L = 20 um, the same unit as the matched devices in the cell (300 um^2 per 200 nA device, gm/Id near 15). IREF is drawn out of the drain of a low-voltage cascode above the units, and that node is also VBP, so the reference is diode-connected around its cascode. A copy of the cell's steering switch sits between the units and the cascode. The reference devices therefore see the same drain voltage as the up source and the sink feed in the cell, about 0.3 V below VDDA, and the mirror ratio does not depend on channel-length modulation.

## Cascode gates

| Line | Branch | Set by | Mirror drain it gives |
|---|---|---|---|
| VBNC | one PMOS unit (100 nA) into six series NMOS diodes, 1 um x 20 um each | stack Vgs against the cell cascode Vgs | about 0.29 V on the sink mirror |
| VBPC | copy of the VBNC stack sinking 100 nA from two series PMOS diodes, 1 um x 20 um each | stack Vsg against the cell cascode Vsg | about 0.34 V on the PMOS mirrors |

A stacked-diode cascode has no headroom at 1.62 V, so both lines come from long, narrow diodes whose Vgs exceeds that of the weak-inversion cascodes by the wanted drain voltage. Both lines track process and temperature because the diodes and cascodes are the same device type.

## VMID and VBN

VMID comes from two equal PMOS diodes in series (5 um x 20 um), each in its own well tied to its source, so both see the same bias. Two 0.8 pF MIM capacitors, with both top plates on VMID, hold it against kicks from the gates it drives and make it follow VDDA/2 during a supply ramp.

VBN is the gate and drain of an nfet_01v8 of W = 1 um and L = 2 um, fed with 100 nA by one PMOS unit through the same switch copy and cascode as the reference.

## Results

bias_dc, schematic, nominal devices.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDDA - VBP (V) | 1.099 | 1.151 | 0.997 |
| VDDA - VBPC (V) | 1.323 | 1.363 | 1.243 |
| VBNC (V) | 0.901 | 0.926 | 0.880 |
| VMID - VDDA/2 (mV) | 0.0 | 0.0 | 0.0 |
| VBN diode current (nA) | 100.2 | 100.2 | 100.2 |
| Supply current with IREF (nA) | 509 | 501 | 574 |
| Settled after the 10 us ramp (us) | 16.6 | 21.6 | 15.5 |

The supply current at tt is 200 nA of reference, 200 nA for the two cascode branches, 100 nA for VBN and about 9 nA for VMID. The VMID figure holds only for nominal devices. With mismatch the two 100 um^2 diodes give a spread of well under 1 mV, and no mismatch run of this bench was made. The nwell of the lower VMID diode leaks to the substrate, which the device model does not include, and at 85 C its leakage should stay far below the few nA of stack current.

The crossings ff at 85 C and 1.62 V, ss at 0 C and 1.98 V, ss at 85 C and 1.62 V, and ff at 0 C and 1.98 V were run once each. VBN stayed at 100.2 nA, VMID at VDDA/2, the supply current between 505 and 515 nA, and the settling between 13.1 and 23.3 us. The slowest line is VBNC, whose six-device stack charges its own gate area from 100 nA.
