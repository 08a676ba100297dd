# Reset buffer: auto-zero margin lost to its own wiring

**What failed.** With the reset buffer's loop opened by hand at the gates of its input devices on INM inside the extracted macro (RST low, BUF_EN, CMP_EN and AZ high), the auto-zero loop had 60.7° of margin at tt, 58.7° at ff, 85 °C, 1.62 V and 56.0° at ff, 0 °C, 1.98 V, against the locked 60°. CI passed, because the stability bench opened the loop in schematic copies of the buffer, the switch and the array, and the crossing runs never ran the stability bench.

**Cause.** The buffer was drawn flat in the integrator, along rows 150 µm long with a shared channel of tracks, and Magic put 8 to 22 fF of wiring on each of its inner nodes (DA 14.7, DB 14.7, NA 20.8, QB 13.4, PA 10.5, SA 8.0, SB 9.4 fF). That capacitance lowers the loop's non-dominant poles. With 5 fF added to one node at a time on the schematic buffer at ff, 0 °C, 1.98 V, the margin fell by 0.30° per fF on DB, 0.25 on DA, 0.16 on NA, 0.15 on PA and 0.14 on QB, and by less than 0.01 on SA, SB, TA and TB.

## The bench

The buffer is now a drawn cell of its own (`layout/stilmon_integ_buffer.py`), which the integrator places in its frame, and the stability bench opens its loop at the INM port of that cell's extraction. The switch and the array are still schematic copies. The first cell kept the flat floorplan and carried the same wiring within 5 %. On it the bench gave 55.5° at tt, 61.5° at ss_cold, 63.9° at ff_hot, 53.4° at ff, 85 °C, 1.62 V and 50.3° at ff, 0 °C, 1.98 V, so the locked row failed at tt and the new project row `stability_supply_temperature` (every loop at each corner with 1.62 V and 1.98 V and 0 °C and 85 °C) failed at four of its twelve points (commit d864241). The bench reads about 5° below the hand-opened macro at tt. Its loads on VRST differ from the macro's: the comparator plate is a 0.5 pF MIM behind an nfet, and the switch and the array are schematics with estimated wire loads.

The bench also failed to give a figure at ff, 0 °C, 1.98 V: the auto-zero loop gain read 41 dB at 10 GHz. The loops were injected through 1 F, whose admittance beside the 1 MH breaks spans some 27 decades over the sweep. With 1 µF, which is still far below the impedance of every opened gate from 10 Hz up, the loop is clean there, and every margin at tt moved by less than 0.001°.

## Fix

| Step | DA | DB | NA | PA | QB | Margin, ff, 0 °C, 1.98 V | Margin, tt | INT settling, ss_cold |
|---|---|---|---|---|---|---|---|---|
| Flat floorplan (commit d864241) | 14.7 fF | 14.7 fF | 20.8 fF | 10.5 fF | 13.4 fF | 50.3° | 55.5° | 966 ns |
| Compact floorplan, shunts 4/0.35 | 6.4 | 7.3 | 14.6 | 8.5 | 10.5 | 59.5° | 63.8° | 987 ns |
| Local metal 1 joins, EN moved off PB | 5.3 | 6.1 | 13.2 | 6.8 | 9.7 | 60.8° | 65.0° | 988 ns |
| Reservoir 5.3 pF, boost 0.22 µA (commit cc9a93a) | 5.3 | 6.1 | 13.2 | 6.8 | 9.7 | 62.9° | 66.9° | 912 ns |

The margins are `signoff sim` of the stability bench on the extracted buffer, and the settling is the slowest INT case of integ_wakeup on the extracted integrator.

- The shunt and the follower of each flipped voltage follower sit side by side under their PMOS feed, and TA, TB, SA and SB join on metal 1 between facing columns. The shunt gate, the clamp drains and the mirror gates join on metal 1 at the gate bars, so each of DA, DB, NA, PA and QB leaves its row on one stub. DA, DB and NA take the low tracks of the channel and PA and QB the high ones.
- The shunts XMA3 and XMA6 are 4/0.35 instead of 6/0.5, the same W/L with half the gate on DA and DB.
- The reservoir units are 30 × 29 µm like the INT units (5.3 pF instead of 4.8 pF), which lowers the auto-zero crossover by about 8 %.
- Most of what is left on NA and QB is the gate bars of the 20 and 10 output fingers.

The compact floorplan slowed INT's settling after a 0.8 V step at ss_cold from 964 to 988 ns. With all of the buffer's wiring removed from the extracted netlist, the old and the new integrator both settle in 975 ns: the couplings of the flat layout happened to help, and those of the compact one to PB and EN hurt. The tail is linear settling at the reset loop's bandwidth, so the boost device XMB7 is now 2.2 µm (0.22 µA instead of 0.19 µA while RST is high), which settles it in 912 ns. The boost is off in the auto-zero state, so that loop does not see it.

The net step on INT from the release to the strobe moved from −0.11 to −0.19 mV at tt on the drawn integrator (limit ±0.3 mV). Without the buffer's wiring the flat layout gives −0.18 mV and the compact one −0.15 mV, so the flat layout's couplings had offset part of the release step. Running BOOST on the top track across the buffer, away from ENB and EN, gave −0.23 mV and was taken back.

## Results

Auto-zero state of the reset buffer, `signoff sim` of the stability bench on the extracted buffer (commit cc9a93a):

| Corner | tt | ss_cold | ff_hot | ff, 85 °C, 1.62 V | ff, 0 °C, 1.98 V | ss, 85 °C, 1.62 V | ss, 0 °C, 1.98 V | tt, MIM high | tt, MIM low |
|---|---|---|---|---|---|---|---|---|---|
| Before | 55.5° | 61.5° | 63.9° | 53.4° | 50.3° | 60.5° | 57.4° | 58.3° | 52.3° |
| After | 66.9° | 71.6° | 69.4° | 65.3° | 62.9° | 70.8° | 68.3° | 69.0° | 64.4° |

The reset state holds 85.9° to 93.1° at the same points. The planted reservoir fault now shrinks two units in the buffer's script and netlist, and the stability row reads 46.7° at tt with it.
