# Comparator layout

stilmon_comp is drawn by `layout/stilmon_comp.py` (`make layout`), which writes `build/gds/stilmon_comp.gds`. Every device is placed and wired explicitly in the script, with the shapes of `layout/devices.py` and no placer or router. The gain stages and the auto-zero switches are cells of their own, which the comparator places and which the stability and noise benches place too, so those benches simulate the same drawn stage as the comparator. The block is 89.5 um wide and 71.2 um high. A logic row runs along the bottom with a routing channel above it, and the analog front end, the bias refresh switches and the hold capacitors are stacked above the channel.

| Cell | Script | Contents | Placed as |
|---|---|---|---|
| stilmon_comp_stage | `layout/stilmon_comp_stage.py` | header, input pfet, 24 um sink in two fingers of 12 um | XS1, XS3 |
| stilmon_comp_stage_wide | `layout/stilmon_comp_stage_wide.py` | header, input pfet, 32 um sink in four fingers of 8 um | XS2 |
| stilmon_comp_switch | `layout/stilmon_comp_switch.py` | auto-zero switch between its two half-size dummies | XZ1, XZ2 |

The two stage cells differ only in the sink. A drawn cell has one sink width, so the schematic has one subcircuit for each width in place of the former `wsink` parameter. XS1 and XS3 share the 24 um cell, so XS3 now has two fingers of 12 um where it had four of 6 um. The wiring shared by the stage, the switch and the comparator lives in `layout/comp_shapes.py`.

| Region, bottom to top | Devices | Guard |
|---|---|---|
| Delay loads | the 4 um x 4 um MIM of XDE1, XDE2, XDA1 and XDA2, under their delay cells | none |
| Logic row | XIE1, XIE2, XDE1, XDE2, XIE3, XIE4, XIA1, XIA2, XDA1, XDA2, XGZ, XIZ, XIZ2, XGR, XIR, XGI, XII, XGB, XIL1, XIL2, the master and slave, XON and XOP, and the refresh drive XRN and XRP at the right end | p-tap strip on VSSA below, n-tap strip on VDDA above |
| Channel | 15 metal 1 tracks at 0.5 um pitch | none |
| Plate switches | XPRN and XPIN, then XPIP and XPRP, each two fingers | a p-tap ring around the nfets, an n-tap ring around the pfets |
| Coupling capacitor | XC0, 22 um x 22 um, right of the plate switches | none |
| Stages | XS1 over XZ1, XC1 (9 um x 9 um), XS2 over XZ2, XS3 | in each stage cell a p-tap ring around the sink and an n-tap ring around the header and the input pfet, and in each switch cell a p-tap ring |
| Bias refresh | XBS1, XBS2 and XBS3 in one row, each above its own stage | p-tap ring on VSSA |
| Hold capacitors | XCB1, XCB2, XCB3 and XCR side by side | none |

Each stage is a column. The switch cell sits at the bottom on the front-end VSSA rail, and the stage cell is placed over it at the same origin, with the sink in its own p-tap ring 0.3 um above the switch ring and the header and the input pfet in the n-tap ring above the sink. Both cells are drawn in one frame, so the switch's HOLD and OUT terminals lie under the stage's input and output lines, and the comparator joins them with straight metal 2. The two rings are closer than the psdm spacing, so the comparator fills the gap between them with one psdm shape (see Comparator: stage and switch rings). Each sink ring reaches the VSSA rail through a metal 1 strap on its left side, past the switch ring. The pfets of all three stages are on one line, above the tallest sink. XC1 sits in the gap between the first two stages, so OUT1 and HOLD2 stay short.

The header is drawn from a fixed right end, so a longer header grows to the left and every stage line keeps its place.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA | metal 2 | strap on the right edge |
| VSSA | metal 2 | strap on the right edge |
| VBN | metal 2 | left edge, at the refresh row |
| IN | metal 1 | left edge, above the plate switches |
| REF | metal 2 | left edge, above the plate switches |
| EN, AZ | metal 1 | left edge, on their channel tracks |
| LATCH, DOUT | metal 1 | right edge, on their channel tracks |

The nets that the testbenches probe carry their schematic names as labels in the top cell: HOLD1, HOLD2, OUT1, OUT2 and OUT3 on their metal 2 lines and PLATE on its metal 3 wire. The extracted netlist keeps these names. The lines under these labels are drawn in the top cell even where a stage cell has the same metal, so that each label sits on metal of its own cell.

| Cell | Ports | Layer |
|---|---|---|
| stilmon_comp_stage, stilmon_comp_stage_wide | VBN, ENB, IN, OUT | metal 2 pads on the sink gate, the header gate, the input gate and the output line |
| | VDDA, VSSA | metal 1, the top of the n-tap ring and the bottom of the p-tap ring |
| stilmon_comp_switch | HOLD, OUT, ON, ONBL | metal 2 pads on the terminals and gates |
| | VSSA | metal 1, the left side of the ring |
| | VDDA | a metal 2 pad with nothing on it, because the schematic has the port and no device on it |

## Matching

- The auto-zero switch and its two half-size dummies share one diffusion in the order HOLD dummy, switch, OUT dummy, so each dummy sits on the terminal whose charge it takes. XZ1 and XZ2 are one cell. The dummy gates (ZSBL) are joined below the diffusion and the switch gate (ZS) is contacted above it, because the two gate lines would otherwise cross.
- All sinks have their gate bars on top and all stage pfets have theirs below. Every sink has its sources at both ends, so the current flows the same way in each pair of fingers.
- The four plate switches have their gate bars below, with the PLATE column in the middle of each device.

## Routing

Local wiring is on metal 1. Every logic pin rises on metal 2 to its track in the channel, and every front-end pin comes down on metal 2 to the same channel. `channel()` refuses two nets that overlap on one track or whose metal 2 risers come closer than 0.14 um, since such a short is no DRC error. The stage lines run vertically on metal 2 at fixed offsets in the stage frame (stage input, sink gate, output). The inputs are reached from the capacitor top plates on metal 4, and the hold capacitors reach the sink gate lines on metal 4 above the stages.

PLATE is one metal 3 wire of about 9 um from the middle columns of the four plate switches into the bottom plate of XC0. Every MIM has its top plate on metal 4 and its bottom plate on metal 3, reached from metal 2 at its left edge. No metal 1 or 2 runs under a capm that is not its own, and every other metal 3 shape stays at least 1.2 um from a bottom plate.

Each net has a fixed channel track, written in the script. A net that comes down from the front end must sit above every net whose pin rises at nearly the same x, and two nets may share a track only where their spans do not overlap. The REFRESH run to its capacitor lies above the VB3 run, because VB3 passes under the REFRESH capacitor on its way to the third stage.

## Results

`signoff run signoff/stilmon_comp.toml -j 2` on the tree of commit 1f3a4ac ended in SIGNOFF PASS. Each cell is DRC clean in the kit's KLayout deck and in Magic's full rules and matched in netgen.

| Cell | Devices matched | Area (um^2) | Extracted wiring (fF) |
|---|---|---|---|
| stilmon_comp | 110, 9 ports | 6370 | 447.3 |
| stilmon_comp_stage | 3, 6 ports | 172.2 | 14.9 |
| stilmon_comp_stage_wide | 3, 6 ports | 271.3 | 18.5 |
| stilmon_comp_switch | 3, 6 ports | 12.4 | 1.4 |

The comparator keeps its outline, because the hold capacitors and the logic row set it, and its wiring rose from 442.9 fF. The row comp_settle on the extracted netlist from that run:

| Corner | settle_ns | Limit |
|---|---|---|
| tt | 281.0 | 1000 |
| ss_cold | 523.8 | 1000 |
| ff_hot | 261.4 | 1000 |

Extracted wiring on the sensitive nets, from the run before XS3 was widened and before the stages became cells (the front end did not move):

### Decision bench

The decision bench runs on the extracted comparator and the kit buffers from the kit's GDS, with `signoff sim signoff/stilmon.toml comp_decision --corner CORNER` on the tree of commit 496f7a3:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| offset_mv | −0.27 | −0.20 | −0.24 | ±1 |
| ramp_errors | 0 | 0 | 0 | 0 |
| lag_rise_clocks | 0.247 | 0.284 | 0.268 | |
| lag_fall_clocks | 0.271 | 0.309 | 0.270 | |
| lag_clocks | 0.271 | 0.309 | 0.270 | 0.5 |
| decision_errors | 0 | 0 | 0 | 0 |
| ramp_errors at 0 C and 85 C | 0, 0 | 0, 0 | 0, 0 | 0 |

On the tree of commit e6b2fcb, with the stages drawn inside the comparator and the buffers from their netlists, the same bench gave an offset of −0.18 mV and a lag of 0.268 clocks at tt. The comparator's own comp_wakeup row gave 281.0, 523.6 and 260.6 ns there, within 1 ns of the figures above.

Before XS3 was widened (12 um), the falling ramp at ss_cold was decided wrongly on the extracted netlist (see Comparator lag after extraction). At ss, 85 C and 1.62 V, a corner crossing, the falling ramp is still decided wrongly (see Runs at the corner crossings).

### Noise bench

`signoff sim signoff/stilmon.toml comp_noise --corner CORNER` on the tree of commit 496f7a3 places the extracted stage and switch cells. It gave 336.5 µV rms at tt, 378.8 µV at ss_cold and 339.5 µV at ff_hot against 500 µV, and signoff now reports the row as met rather than met on the schematic.

## Open points

- The falling-ramp case fails at ss, 85 C and 1.62 V (see Runs at the corner crossings).
- The schematic keeps the single-finger junction areas of the sinks (ad and as of 0.29 um times the width). The drawn sinks share their drains between fingers and have less drain area, which the extracted netlist carries. LVS does not compare junction areas.
- The switch cell has a VDDA port with nothing on it, because the schematic of stilmon_comp_switch has one. Dropping the port would change the comparator's schematic and three benches.
