# Macro layout

The analog macro stilmon is placed by `layout/stilmon.py` (`make layout`, after the four blocks), which reads stilmon_bias, stilmon_cell, stilmon_comp and stilmon_integ from build/gds, places them at fixed origins, draws the straps, shields and supply rings, and writes `build/gds/stilmon.gds` with the top cell stilmon. Every wire is placed at coordinates written in the script, and no block is changed. The macro is 436.295 um x 206.095 um, 89918 um^2 (stilmon.area_um2), of which the four blocks take about 50100 um^2.

## Floorplan

| Block | Origin in the macro (um) | Placed | Size (um) |
|---|---|---|---|
| stilmon_integ | (49.925, 0.8) | as drawn | 220.1 x 132.4 |
| stilmon_comp | (280.935, 60.25) | mirrored about the x axis | 89.5 x 71.2 |
| stilmon_cell | (136.0, -22.895) | as drawn | 282.3 x 30.1 |
| stilmon_bias | (0, -54.93) | as drawn | 131.9 x 45.1 |

The integrator takes the upper left, with its INT and VRST pins on its right edge. The comparator sits right of it across a gap of 10 um, mirrored so that its IN meets INT at the integrator's height, REF and VBN lie below IN and EN and AZ above it. The bias and the cell form a row under both, and the cell is placed so that its OUT lies right under the gap, where INT rises. A strip of 10 um between that row and the integrator carries the bias lines and the integrator's controls, and a second strip under the cell carries VBNC and VBPC to the cell's decoupling plates.

The integrator's origin, size and pins are the constants INTEG, INTEG_SIZE and INTEG_PINS at the top of the script. The comparator's height and the INT and VRST straps follow from them, and the script stops if a pin label of the integrator's GDS is more than 0.6 um from its entry, so a new integrator GDS needs only those lines to change. The integrator sits 0.8 um up, so that its INT pin lies at 39.4 um, where the comparator's input has room above the strip's metal 3.

## Straps

| Net | Route |
|---|---|
| INT | from a via stack on the cell's OUT, straight up the gap on metal 4 to the integrator's pin, a branch on metal 4 and metal 1 to the comparator's IN, and on to the top edge, 161 um up and 9 um across |
| VRST | metal 2 from the integrator's pin, under INT, up the gap to the comparator's REF and the top edge |
| VBN | metal 2 from the bias's VBN line up to the strip, metal 3 along it to the integrator's pin, and under INT on metal 2 to a metal 3 riser in the gap to the comparator |
| VMID | metal 4 from the bias's VMID pin down to the lowest row of the strip, then metal 2 along it to the integrator's pin |
| VBP | metal 3 from the bias's VBP drop along the strip and down onto the cell's gate line |
| VBNC, VBPC | metal 3 rows low in the bias and under the cell, metal 4 up to the two decoupling plates, with VBNC on metal 2 where it passes under VBPC's drop |
| RST, BUF_EN | metal 4 and metal 3 rows from the left edge along the top of the strip to the integrator |
| CMP_EN, AZ | metal 1 from the comparator's left edge, metal 2 up the gap to the top edge |
| LATCH, DOUT | metal 1 from the comparator's right edge to the right edge |
| UP, DN, TRIM0 to TRIM3 | metal 4 out of the cell and metal 2 rows under the comparator to the right edge, the leftmost pin on the highest row so that no two cross |
| IREF | metal 4 from the bias's IREF resistor to the left edge |

INT carries 1447.5 fF of extracted wiring in the macro against 1415.9 fF in the three blocks alone, so the straps add 31.6 fF, where the schematic had estimated 20 fF. The other estimated loads compare as follows (extracted wiring on the net, macro against the blocks alone).

| Net | Blocks (fF) | Macro (fF) | Former estimate (fF) |
|---|---|---|---|
| INT | 1415.9 | 1447.5 | 20 |
| VRST | 321.4 | 336.0 | 10 |
| VBN | 24.4 | 65.5 | 10 |
| VBP | 78.0 | 94.9 | 10 |
| VBPC | 63.9 | 98.8 | 10 |
| VBNC | 100.5 | 137.1 | 10 |
| VMID | 162.7 | 168.0 | 5 |

## Shields

- INT has a VSSA line on metal 4 1.3 um either side over its whole run up the gap. Where VBN and VRST cross under INT on metal 2, and where VRST passes under INT's branch to IN, a VSSA plate on metal 3 lies between them.
- In the strip, VSSA rows on metal 3 separate RST and BUF_EN from the bias lines and the bias lines from each other, and a VSSA line runs between the VBN and VBP risers. VMID runs on metal 2 under those rows, with RST on metal 4 above them. Where RST crosses the VMID and VBN drops, a VSSA plate on metal 3 lies between them, and a narrow VSSA line on metal 2 runs between the BUF_EN and VMID drops.
- VBN has VSSA lines on metal 3 either side up the gap, and VBNC and VBPC have VSSA rows either side under the cell.
- A VSSA line on metal 2 runs between VRST and AZ up the gap. The cell's control rows have a VSSA row on metal 3 between them and the comparator's capacitors and one on metal 2 between them and the cell's VBPC line.

Extracted coupling from the switching lines, macro against the blocks alone:

| Pair | Blocks (fF) | Macro (fF) |
|---|---|---|
| INT to any control line of the macro | 0 | 0 |
| INT to the cell's upo line, where INT leaves the cell | 0.006 | 0.091 |
| VMID to RST | 0.057 | 0.105 |
| VMID to BUF_EN | 0.721 | 0.734 |
| VBN to RST | 0.170 | 0.283 |
| VBPC to UP, DN | 0.100, 0.104 | 0.137, 0.130 |
| VRST to RST | 0.640 | 0.705 |

Two of these were larger in the first layout (see Macro: RST beside VMID and Macro: cell control rows beside VBPC).

## Supply rings

A VDDA ring of 2 um of metal 5 lies 3 um outside the blocks and a VSSA ring of the same width 7 um outside them, so every strap and port passes under both. The bias's two rails and the integrator's two ring sides are joined on metal 1 at their left edges, the cell's ring sides by two metal 4 spokes from the bottom rings in the 4.1 um gap between the bias and the cell, and the comparator's metal 2 straps on its right edge on metal 3. Every VSSA shield reaches the VSSA ring or a VSSA line that does.

## Ports

Positions are from the macro's lower left corner, as in the LEF.

| Port | Layer | Edge | Position (um) |
|---|---|---|---|
| VDDA | metal 4 | left | y = 84.055 |
| VSSA | metal 5 | left | the outer ring, labelled at y = 89.055 |
| IREF | metal 4 | left | y = 29.015 |
| RST | metal 4 | left | y = 62.855 |
| BUF_EN | metal 3 | left | y = 62.155 |
| INT | metal 4 | top | x = 281.345 |
| VRST | metal 2 | top | x = 284.545 |
| AZ | metal 2 | top | x = 286.045 |
| CMP_EN | metal 2 | top | x = 287.545 |
| LATCH | metal 1 | right | y = 118.305 |
| DOUT | metal 1 | right | y = 119.805 |
| UP | metal 2 | right | y = 55.855 |
| DN | metal 2 | right | y = 55.355 |
| TRIM0 | metal 2 | right | y = 54.855 |
| TRIM1 | metal 2 | right | y = 54.355 |
| TRIM2 | metal 2 | right | y = 53.855 |
| TRIM3 | metal 2 | right | y = 53.355 |

## Sign-off

The macro's drawn checks live in `signoff/stilmon_macro.toml`, because `signoff/stilmon.toml` is of kind models, which runs no drawn checks. There the blocks give only their schematics, since each is checked in its own configuration. Its one row, macro_wakeup, holds the wake-up bench on the extracted macro to the limit of the locked wakeup row (1000 ns) at every corner. The bench's kit buffers are row cells there, checked between the kit's taps and against the kit's LEF. In `signoff/stilmon.toml` stilmon has its layout, so the decks that place the macro (conversion, wakeup) and model_match simulate its flat extraction, while the block benches keep the blocks' own.

`make lef` writes `build/lef/stilmon.lef` with Magic from the GDS (`layout/stilmon_lef.tcl`, `lef write -hide`): each pin on its own metal and the rest of every layer under OBS.

## Results

Every figure below is from the tree of commit 4552b5d (the same geometry as bc06e3e), with the integrator's GDS and netlist of its commit 68e35e3, unchanged in geometry and netlist up to its commit 31d4266, in place of the schematic-only integrator of this tree. `signoff run` ran on a copy of `signoff/stilmon_macro.toml` whose stilmon_integ schematic is that netlist, and ended in SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | clean in the kit's KLayout deck and in Magic's full rules |
| lvs | 280 devices and 17 ports matched in netgen against `spice/stilmon.spice` |
| pex | 4648 fF of wiring, C only (stilmon.wiring_fF) |
| lef | 17 pins, 0 pieces of metal under no PIN or OBS, 436.295 x 206.095 um |
| macro_wakeup | 659.6 ns at tt, 976.1 ns at ss_cold, 667.6 ns at ff_hot, against 1000 ns, extracted macro; about 40 s a corner |

The committed configuration itself, `signoff run signoff/stilmon_macro.toml -j 2`, ended in SIGNOFF PASS in 1 min 21 s on a tree that joins these commits to main's commit 6b1768a, whose integrator GDS has the same geometry. The macro was LVS and DRC clean on its first layout too. At ss_cold the blocks' own extractions give 975.6 ns, so that margin belongs to the integrator's settling, not to the straps.

model_match at tt and 0 nA on the extracted macro (`signoff sim CONFIG model_match --corner tt --at iin=0` on the copy of `signoff/stilmon.toml` described below) gave model code 128 against transistor code 128 in both conversions, a difference of 0 LSB against the limit of 1 LSB, in 12 min 56 s of wall time.

### Conversion on the extracted macro

`signoff sim CONFIG conversion --corner tt --at iin=0` ran on a copy of `signoff/stilmon.toml` that adds the integrator's cell with the GDS and netlist above, and, for comparison, on the same copy without the macro's layout, where the top level joins the blocks' own extractions with no wiring between them. Each pair ran at the same time, on one core each. During the last pair the machine ran nothing else of note; during the first two its eight cores were also running five ngspice conversions and a sign-off run of another tree.

| Layout | View | Code (first, steady) | Analog power (uW) | ngspice | Wall time of the run |
|---|---|---|---|---|---|
| 4552b5d | extracted macro | 128, 128 | 3.2082 | 7 min 47 s | 9 min 28 s |
| | blocks' extractions | 128, 128 | 3.2131 | 7 min 22 s | 9 min 4 s |
| a37bafb | extracted macro | 128, 128 | 3.2081 | 8 min 6 s | 9 min 50 s |
| | blocks' extractions | 128, 128 | 3.2131 | 8 min 23 s | 10 min 9 s |
| d010af2 | extracted macro | 128, 128 | 3.2081 | 8 min 11 s | 9 min 58 s |
| | blocks' extractions | 128, 128 | 3.2131 | 7 min 38 s | 9 min 30 s |

The macro's extraction has 1112 capacitors of 4648 fF against 1091 of 4151 fF in the blocks' four, most of the difference between the supplies and the shields, and no net that the blocks do not have. Its conversion takes 3 % longer on average over the three pairs (+5 %, -3 % and +7 %), which is within the spread between runs, so the rows that convert on the macro keep their run time in CI. The macro configuration adds its drawn checks (about 40 s) and the wake-up row at three corners (about 2 min on one core).

The same conversion at the other two corners, on the layout of commit 4552b5d (`--corner ss_cold` and `--corner ff_hot`), ran while one or two other runs of the same kind were going:

| Corner | View | Code (first, steady) | Analog power (uW) | Worst VRST - VDDA/2 at a reset's end (mV) | Wall time |
|---|---|---|---|---|---|
| ss_cold | extracted macro | 128, 128 | 2.8207 | -54.90 | 6 min 41 s |
| ss_cold | blocks' extractions | 128, 128 | 2.8301 | -54.87 | 5 min 57 s |
| ff_hot | extracted macro | 129, 129 | 3.8352 | -3.90 | 6 min 48 s |
| ff_hot | blocks' extractions | 129, 129 | 3.8129 | -3.91 | 7 min 8 s |

The reset level at ss_cold is the same in both views, so it comes from the integrator and not from the straps.

In those copies the run folders' cells.spice show which view each bench takes: conversion and wakeup have the flat stilmon subcircuit alone, model_match has it first, ahead of the blocks' extractions that its block decks use, so ngspice ignores the schematic stilmon that the conversion deck includes ("redefinition of .subckt stilmon, ignored"), and bias_dc has stilmon_bias alone. The wake-up deck's probes inside the macro (xdut.xinteg.held, xdut.xcomp.hold1) are renamed by signoff to the flat nets.
