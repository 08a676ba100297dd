# Bias layout

stilmon_bias is drawn by `layout/stilmon_bias.py` (`make layout`), which writes `build/gds/stilmon_bias.gds` with the single cell stilmon_bias. Every device is placed and wired explicitly in the script, with the shapes of `layout/devices.py` and no placer or router. The block is 131.5 um wide, and the rows below are stacked from the bottom up.

| Row | Devices | Guard |
|---|---|---|
| NMOS stacks | XDN1 to XDN6 and XSN1 to XSN6, each stack one six-finger diffusion; XDB at the right end | p-tap ring on VSSA |
| PMOS units | dummy, XMR1, XMNC, XMB, XMR2, dummy, all 7.5 um x 20 um | n-tap ring on VDDA |
| Small PMOS | XDP1 and XDP2 as one two-finger diffusion, XSR with XCR, XSB with XCB | n-tap ring on VDDA, sharing one side with the unit ring |
| Midrail and decoupling | XV1 and XV2 in their own wells on the left, XCV1 and XCV2 side by side, the VMID balance plate | one n-tap ring per diode |

## Matching

The four units on VBP sit in one row with a dummy at each end. The reference pair is split around the two mirrors (XMR1, XMNC, XMB, XMR2), so the centroid of the reference falls between XMNC and XMB. Every unit has its gate bar on top and its source column on the left, so the gate orientation and the current direction are the same in all six. The diffusions are separate, 1.2 um apart, because a shared diffusion would reverse the current in every second unit. The dummies have gate, source and drain on VDDA, and LVS drops them as shorted devices.

The two six-device stacks share their gate line VBNC. Their bars face each other and one metal 1 plate joins them, and both stacks have their drain end on the left. They are bias stacks with 20 um gates, so they have no dummies.

XV1 sits in a well on VDDA and XV2 in a well on VMID, 2 um apart (nwell.2a asks 1.27 um), each well with its own tap ring joined to the device's source.

## IREF and VBP

The schematic joined IREF and VBP through an ideal 10 Ohm wire estimate, because both ports are one node. An ideal element fails LVS, and two ports on one net cannot be matched either (netgen reports the ports as shorted). We now join them with a kit metal resistor, `Riref IREF VBP sky130_fd_pr__res_generic_m1 w=0.5 l=1`, drawn as a 0.5 um metal 1 wire with the metal 1 resistor marker (GDS 68/13) over 1 um of it. Magic's sky130A tech reads metal 1 under that marker as rm1 and extracts it as the device sky130_fd_pr__res_generic_m1 (`device resistor ... rmetal1 *metal1`), and netgen's setup lists it among the metal resistors, so it matches by w and l. The kit's model gives about 0.25 Ohm, which is as close to a plain wire as a legal element gets, so the simulated circuit is the same as before. IREF is the far end of that resistor, and VBP is the metal 2 drop from the unit gates.

Magic keeps the resistor body as a node of its own in the capacitance extraction, so the extracted netlist carries a floating node of about 0.1 fF beside the resistor (tied off by signoff through 1e15 Ohm). It has no effect on any figure.

## Schematic changes

- `Rw_iref` became `Riref`, the kit metal resistor above.
- The estimated wire loads (`Cw_vbp`, `Cw_vbpc`, `Cw_vbnc`, `Cw_ar`, `Cw_br`, `Cw_vbn`) and the bottom-plate estimate `Cpv1` were removed, because the extraction now gives them.
- No device was split, merged or resized.

## Routing

Local wiring is on metal 1 and the crossings of the rows are on metal 2, over the dummies where a line has to pass the unit row (VBPC on the left, VBN on the right). VSSA reaches the switch gates XSR and XSB, the lower midrail diode and XCV2 on one metal 3 line from the substrate ring. VMID joins the two MIM top plates and the balance plate on metal 4. No metal 1 or 2 runs under a capm, and every metal 3 shape keeps at least 1.5 um from the MIM bottom plates.

The lower diode's well puts about 27 fF of extra load from VMID to the substrate. A metal 4 plate on VMID over a metal 3 plate on VDDA, 19.4 um x 16.4 um, puts the same load on the other side (see Bias VMID balance).

## Results

`signoff run signoff/stilmon_bias.toml -j 2` ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full rules, 28 devices and 8 ports matched, 5941 um^2 (stilmon_bias.area_um2) and 615.1 fF of extracted wiring (stilmon_bias.wiring_fF). After extraction VMID has 74.2 fF to VDDA and 73.8 fF to VSSA.

bias_dc on the extracted netlist from that run, with the schematic (`signoff sim signoff/stilmon_bias.toml bias_dc --corner C --schematic`) for comparison.

| Figure | tt extracted | tt schematic | ss_cold extracted | ss_cold schematic | ff_hot extracted | ff_hot schematic |
|---|---|---|---|---|---|---|
| VBN diode current (nA) | 100.22 | 100.22 | 100.22 | 100.22 | 100.21 | 100.21 |
| VMID - VDDA/2 (mV) | 0.0 | 0.0 | 0.05 | 0.0 | 0.0 | 0.0 |
| VDDA - VBP (V) | 1.099 | 1.099 | 1.151 | 1.151 | 0.997 | 0.997 |
| VBNC (V) | 0.901 | 0.901 | 0.926 | 0.926 | 0.880 | 0.880 |
| Supply current with IREF (nA) | 509 | 509 | 501 | 501 | 574 | 574 |
| Settled after the 10 us ramp (us) | 11.6 | 10.7 | 13.1 | 12.3 | 12.5 | 11.5 |

## Sign-off row

The block's row in `signoff/stilmon_bias.toml` holds the VBN diode current (bias_dc.vbn_current_na) to 95 to 105 nA at every corner. The comparator stages and the reset buffer mirror VBN at 100 nA/um. The buffer averages 370 nA of its 400 nA budget at tt (Buffer current), and its ss_cold settling keeps 6% margin (Integrator and reset buffer, Open points), and both scale with VBN, so 5% either way is what those blocks can absorb. The drawn block gives 100.21 to 100.22 nA. A missing or unconnected unit moves it by half or more: with one reference unit removed from the extracted netlist, a run of the bench deck at tt in ngspice gave 200.0 nA.
