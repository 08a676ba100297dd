# Integrator layout

stilmon_integ is drawn by `layout/stilmon_integ.py` (`make layout`), which writes `build/gds/stilmon_integ.gds`. The reset buffer is a cell of its own, stilmon_integ_buffer, drawn by `layout/stilmon_integ_buffer.py` in the integrator's frame and placed at its origin, so that the stability bench can open the buffer's loop on its extraction. Both scripts place every device at an explicit position with the shapes of `layout/devices.py` and the rows, channel and slots of `layout/integ_rows.py`, and there is no placer or router. The outline runs from (−0.18, −0.13) to (219.94, 132.24) um, 220.1 um by 132.4 um, and LVS gives an area of 29,136 um² (the buffer cell alone 9,134 um², its reservoir included). The plots are `doc/img/stilmon_integ.png` and `doc/img/stilmon_integ_buffer.png`.

| Region, bottom to top | Devices | Guard |
|---|---|---|
| NMOS row (y 0 to 9) | in the buffer (x 0 to 80.5): the bias XMB1, XMB2, XMB9, XMB8, XMB7, the two FVF cores (XMK1, XMA3, XMA1 and XMK2, XMA6, XMA4), the input units XMA20, XMQ1, the input units XMA50, the mirror XMK3, XMC3 and XMN0 (20 fingers), and the enable nfets; beyond it XMH, XMHD and the reset drives XMD1, XMD3, XMD5, XMD7 | a p-tap ring on VSSA for each cell, joined on metal 1 |
| Channel (y 9.8 to 29.8) | 26 metal 3 tracks at 0.8 um pitch, with XCE1 (4 um) and XCB1 (3 um) at the left end | VSSA tracks around HELD and VBN |
| PMOS row (y 30.8 to 41.4) | in the buffer (x 0 to 79.6): XMB6 and the diode XMB3, the feeds XMB4 and XMB5 over their FVF cores, XMK4, XMC10, XMC2, XMK5, XMC4 and XMP0 (10 fingers), and the enable pfets; beyond it the reset drives XMD2, XMD4, XMD6, XMD8, and at the right end XMS4 (12 fingers of 8 um) and XMS2 (16 fingers of 8 um) | an n-tap ring on VDDA for each cell, joined on metal 1 |
| Switch ring (x 200.9 to 215, beside the PMOS row) | XMS1 (16 fingers of 8 um) and XMS3 (8 fingers of 8 um) | p-tap ring on VSSA |
| Capacitors (y 43.1 to 132.2) | 7 by 3 slots of 31.3 um by 30 um on one metal 3 VSSA plate: XCH at the bottom left, the buffer's XCR1 to XCR3 beside it, the 17 INT units in the other slots | none |

The buffer's bias devices sit at the left end beside XCB1, so PB is short. Each FVF's shunt and follower sit side by side under their PMOS feed, and the shunt gate, the clamp drains, the diodes and the mirror gates join on metal 1 at the gate bars, so the nodes that set the auto-zero loop's second poles (DA, DB, NA, PA, QB) are a few um long (the note on the buffer's wiring). XMB1, XMB7 and the reservoir take their sizes from `XMB1_W`, `XMB7_W` and `RESERVOIR` at the top of the buffer's script.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA | metal 1 | left edge, the buffer's n-tap ring at y 36.1 |
| VSSA | metal 1 | left edge, the buffer's p-tap ring at y 4.5 |
| BUF_EN, VMID, VBN | metal 2 | bottom edge at x 10, 11 and 12 |
| RST | metal 2 | bottom edge at x 139.9 |
| VRST | metal 2 | right edge at y 34.0 |
| INT | metal 4 | right edge at y 38.6 |

INT and VRST leave on the right edge, where the comparator and the cell are placed in the macro. The buffer cell labels its ports VMID, OUT, INM, BOOST, VBN and BUF_EN on its own segments of the HELD, VRST, INM, RST, VBN and BUF_EN tracks, and VDDA and VSSA on its rings. The integrator joins INM to VRST on the adjacent track, at the first VRST stub beyond the last input gate.

## Routing and shielding

Local wiring is on metal 1. Every NMOS pin rises to its track on metal 2, and every PMOS and switch pin comes down on metal 4, so the two sides never cross. The script refuses two stubs on one layer that come within 0.75 um of each other.

- INT never enters the channel. The main devices and dummies share one metal 2 INT strap along the top of their diffusions, away from the gate bars at the bottom, and a 5 um metal 4 riser at the right end joins the strap to the bottom right INT unit. The INT plates are joined on metal 4 across the gaps, over the VSSA plate.
- HELD is the lowest track, between two VSSA tracks, so its stubs from the NMOS row cross no other track. The drop from XCH crosses only OFFD, PB and ENB, which are at one level while RST samples and at the auto-zero.
- VRST and then INM lie just above the HELD shield, 14 um below the reset drives, which run on the top five tracks next to the switch.
- VBN lies between VMID and a VSSA track.
- Inside the buffer, DA, DB, OFFD and NA take the tracks above the VBN shield and PA, ENB and QB the high ones, since most pins of DA, DB and NA are in the NMOS row and most of PA and QB in the PMOS row. At wake-up PB must fall while EN, BUF_EN and RST rise, so none of them runs beside PB.
- XCE1 and XCB1 keep 1.34 um from any other metal 3 (capm.11) and 1.2 um between their bottom plates (capm.2b).

The extracted couplings to INT, on commit cc9a93a, are 2.06 fF from RSTD, 2.06 fF from RSTB, 2.13 fF from DN and 3.09 fF from DP. They come from the gate bars beside the INT columns and scale with the INT edge length of each device, so the 96 um PMOS dummy, whose columns are all INT, carries the most. INT also has 50.1 fF to VRST and 1.34 pF to VSSA beside the 17 MIM units, so the extracted array holds about 31.2 pF at tt. Most of the 1.35 pF is metal 4 over metal 3 inside the capm outline: an extraction of one 30 um by 29 um unit alone (`signoff extract` on a scratch configuration) gave 75 fF between its plates beside the cap_mim_m3_1 device, 0.086 fF/um². The capm plate lies between the two metals there, so this capacitance looks counted twice. It slows INT's settling after the reset by about 4.5%.

## Net step on INT

integ_reset prints `int_step_mv`, the change of INT on a copy of the block without the sensor from 1.5 us (just before RST falls) to 65.51 us (clock 262, after the second BUF_EN pulse), and `int_step_hold_mv`, the drift of the mid-rail hold copy over the same span. The row int_step in `signoff/stilmon_integ.toml` holds the step within ±0.3 mV at every corner.

| Run, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| `signoff sim signoff/stilmon_integ.toml integ_reset`, commit cc9a93a, kit cells drawn | −0.189 | −0.176 | −0.136 |
| hold drift beside it | +0.015 | +0.007 | −0.008 |

Most of the step is the charge at the release, which the bench prints as `int_release_mv` (−0.162, −0.184 and −0.055 mV in the same run). With the buffer's wiring removed from the extracted netlist the step at tt is −0.15 mV.

## Other benches on the drawn block

Extracted integrator, bias and buffer cell, `signoff sim signoff/stilmon.toml BENCH --corner tt,ss_cold,ff_hot` on commit cc9a93a. The wakeup bench runs the extracted macro.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wakeup.settle_ns (row, at most 1000) | 622 | 945 | 547 |
| stability, auto-zero margin (row, at least 60°) | 66.9° | 71.6° | 69.4° |
| stability, reset margin | 87.2° | 93.1° | 85.9° |
| integ_wakeup settle_ns, worst of the INT steps and VRST | 612 | 912 | 537 |
| integ_wakeup vrst_settle_ns | 572 | 718 | 308 |
| integ_wakeup vbn_kick_on_mv | 13.7 | 10.6 | 17.8 |
| integ_wakeup vrst_off_100ns_mv | −1.04 | −3.68 | +2.71 |
| integ_reset int_release_mv | −0.162 | −0.184 | −0.055 |
| integ_reset int_drift_mv | 0.074 | 0.064 | 0.077 |

VRST moves by a few mV in the 100 ns after the buffer turns off. The edge is a race between the clamps on OFFD and OFFDB and the bias switches on EN, and the extracted loads on EN, ENB, QB and PB each move it by 1 to 3 mV. No row reads it.

## Planted reservoir fault

`tests/faults/reservoir_units.patch` enters XCR2 and XCR3 at 3 by 2.9 um in the netlist and in the buffer script's `RESERVOIR` table, and its `build = "make layout"` redraws the block, so the drawn reservoir carries the slip and LVS still matches. On a patched copy of commit cc9a93a, `signoff run signoff/stilmon_integ.toml --only lvs` passed and `signoff sim signoff/stilmon.toml stability --corner tt,ss_cold,ff_hot` gave 46.7°, 50.2° and 50.1° of auto-zero margin, so the stability row catches it.
