# Integrator layout

stilmon_integ is drawn by `layout/stilmon_integ.py` (`make layout`), which writes `build/gds/stilmon_integ.gds` with the single flat cell stilmon_integ. Every device is placed at an explicit position with the shapes of `layout/devices.py`, and there is no placer or router. The outline runs from (−0.18, −0.13) to (219.94, 133.04) um, 220.1 um by 133.2 um, and LVS gives an area of 29,312 um². The plot is `doc/img/stilmon_integ.png`.

| Region, bottom to top | Devices | Guard |
|---|---|---|
| NMOS row (y 0 to 9) | buffer bias XMB1, XMB2, XMB9, XMB8, XMB7, then the enable nfets, the clamps, the follower and input units, XMQ1, XMH and XMHD, the mirror XMC3 with XMN0 (20 fingers), and the reset drives XMD1, XMD3, XMD5, XMD7 | p-tap ring on VSSA |
| Channel (y 9.8 to 30.6) | 27 metal 3 tracks at 0.8 um pitch, with XCE1 (4 um) and XCB1 (3 um) at the left end | VSSA tracks around HELD and VBN |
| PMOS row (y 31.6 to 42.2) | XMB6, XMB3, XMB4, XMB5, the enable pfets, the clamps, the mirrors with XMP0 (10 fingers), the reset drives XMD2, XMD4, XMD6, XMD8, and at the right end XMS4 (12 fingers of 8 um) and XMS2 (16 fingers of 8 um) | n-tap ring on VDDA |
| Switch ring (x 200.9 to 215, beside the PMOS row) | XMS1 (16 fingers of 8 um) and XMS3 (8 fingers of 8 um) | p-tap ring on VSSA |
| Capacitors (y 43.0 to 133.0) | 7 by 3 slots of 31.3 um by 30 um on one metal 3 VSSA plate: XCH and XCR1 to XCR3 at the bottom left, the 17 INT units in the other slots | none |

The buffer bias devices sit at the left end beside XCB1 and join NBIAS, NBOOST and NBOOSTE on metal 1, so PB is short (see "Buffer wake-up on the extracted block"). XMB1 and XMB7 take their widths from `XMB1_W` and `XMB7_W` at the top of the script.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA | metal 1 | left edge, n-tap ring at y 36.9 |
| VSSA | metal 1 | left edge, p-tap ring at y 4.5 |
| BUF_EN, VMID, VBN | metal 2 | bottom edge at x 10, 11 and 12 |
| RST | metal 2 | bottom edge at x 139.9 |
| VRST | metal 2 | right edge at y 34.8 |
| INT | metal 4 | right edge at y 39.4 |

INT and VRST leave on the right edge, where the comparator and the cell are to be placed in the macro.

## Routing and shielding

Local wiring is on metal 1. Every NMOS pin rises to its track on metal 2, and every PMOS and switch pin comes down on metal 4, so the two sides never cross. The script refuses two stubs on one layer that come within 0.75 um of each other.

- INT never enters the channel. The main devices and dummies share one metal 2 INT strap along the top of their diffusions, away from the gate bars at the bottom, and a 5 um metal 4 riser at the right end joins the strap to the bottom right INT unit. The INT plates are joined on metal 4 across the gaps, over the VSSA plate.
- HELD is the lowest track, between two VSSA tracks, so its stubs from the NMOS row cross no other track. The drop from XCH crosses only OFFD, PB and ENB, which are at one level while RST samples and at the auto-zero.
- VRST lies just above the HELD shield, 15 um below the reset drives, which run on the top five tracks next to the switch.
- VBN lies between VMID and a VSSA track.
- XCE1 and XCB1 keep 1.34 um from any other metal 3 (capm.11) and 1.2 um between their bottom plates (capm.2b).

The extracted couplings to INT, on commit 68e35e3, are 2.06 fF from RSTD, 2.06 fF from RSTB, 2.13 fF from DN and 3.09 fF from DP. They come from the gate bars beside the INT columns and scale with the INT edge length of each device, so the 96 um PMOS dummy, whose columns are all INT, carries the most. INT also has 47.5 fF to VRST and 1.35 pF to VSSA beside the 17 MIM units, so the extracted array holds about 31.2 pF at tt. Most of the 1.35 pF is metal 4 over metal 3 inside the capm outline: an extraction of one 30 um by 29 um unit alone (`signoff extract` on a scratch configuration) gave 75 fF between its plates beside the cap_mim_m3_1 device, 0.086 fF/um². The capm plate lies between the two metals there, so this capacitance looks counted twice. It slows INT's settling after the reset by about 4.5%.

## Net step on INT

integ_reset prints `int_step_mv`, the change of INT on a copy of the block without the sensor from 1.5 us (just before RST falls) to 65.51 us (clock 262, after the second BUF_EN pulse), and `int_step_hold_mv`, the drift of the mid-rail hold copy over the same span. The row int_step in `signoff/stilmon_integ.toml` holds the step within ±0.3 mV at every corner.

| Run (extracted unless marked) | tt | ss_cold | ff_hot |
|---|---|---|---|
| `signoff run signoff/stilmon_integ.toml -j 2`, commit bed8fce, kit cells drawn | −0.110 | −0.122 | +0.003 |
| hold drift beside it | +0.008 | +0.005 | −0.020 |
| `signoff sim signoff/stilmon.toml integ_reset --corner C`, commit 68e35e3, schematic logic cells | −0.066 | −0.149 | −0.010 |
| the same with `--schematic`, commit ab94f0d, schematic | −0.195 | −0.184 | −0.064 |

The two drawn runs differ only in the RST and BUF_EN drivers (the kit's extracted buf_1 in the integrator configuration, its schematic in the converter configuration). Most of the step is the charge at the release, which the bench prints as `int_release_mv` (−0.076, −0.122 and +0.092 mV in the first row).

## Other benches on the drawn block

Extracted integrator and bias, `signoff sim signoff/stilmon.toml BENCH --corner tt,ss_cold,ff_hot -j 2` on commit 68e35e3 (stability at tt on bed8fce, which has the same layout). The last column is the same bench with `--schematic`, at tt on commit ab94f0d, and for wakeup at ss_cold on bed8fce.

| Figure | tt | ss_cold | ff_hot | Schematic |
|---|---|---|---|---|
| wakeup.settle_ns (row, at most 1000) | 665 | 976 | 582 | 923 at ss_cold |
| stability pm_autozero_deg (row, at least 60) | 67.7 | 72.5 | 73.1 | |
| stability pm_reset_deg | 87.7 | 93.2 | 86.6 | |
| integ_wakeup settle_ns, worst of the INT steps and VRST | 663 | 964 | 616 | 619 |
| integ_wakeup vrst_settle_ns | 663 | 846 | 335 | 333 |
| integ_wakeup vbn_kick_on_mv | 14.9 | 12.4 | 18.4 | 14.2 |
| integ_wakeup vrst_off_100ns_mv | −2.81 | −4.01 | −2.06 | +0.14 |
| integ_reset int_release_mv | −0.041 | −0.157 | +0.084 | −0.187 |
| integ_reset int_drift_mv | 0.070 | 0.064 | 0.081 | 0.005 |

The wakeup row keeps 24 ns at ss_cold, where the schematic already needs 923 ns (the INT settling after the reset). The stability bench opens the buffer loop on schematic copies of the buffer, switch and array (see "Stability bench on the drawn integrator"), and only its operating-point copy is the drawn block.

VRST now moves by −2 to −4 mV in the 100 ns after the buffer turns off, against +0.14 mV on the schematic. The edge is a race between the clamps on OFFD and OFFDB and the bias switches on EN, and the extracted loads on EN, ENB, QB and PB each move it by 1 to 3 mV. No row reads it, and it does not reach the code at 0 nA below.

## Conversion

One transistor conversion at tt and 0 nA on the drawn integrator, bias, cell and comparator (`signoff sim signoff/stilmon.toml conversion --corner tt --at iin=0`, commit bed8fce) read code 128 in the first and the second conversion, with 3.21 uW of analog power and 8.25 uW in all. The same run on the schematic integrator gave 128 and 3.21 uW (Cell swap charge, commit 48b13c5). It took 10.5 minutes with the machine loaded. The other conversions were not run.

## Planted reservoir fault

`tests/faults/reservoir_units.patch` enters XCR2 and XCR3 at 2.8 um in the netlist and in the layout script's `RESERVOIR` table, and its `build = "make layout"` redraws the block, so the drawn reservoir carries the slip and LVS still matches. On a patched copy of commit bed8fce, `signoff run signoff/stilmon_integ.toml --only lvs` passed and `signoff sim signoff/stilmon.toml stability --corner tt,ss_cold,ff_hot -j 2` gave 47.8, 50.0 and 55.8 degrees of auto-zero margin (47.8 at tt again on commit 0b962b9), so the stability row catches it. The faults check itself (`--only faults`) was not run here, because it starts a clean run of every spec row of the converter configuration, conversions included.
