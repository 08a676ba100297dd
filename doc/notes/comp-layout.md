# Comparator layout

stilmon_comp is drawn by `layout/stilmon_comp.py` (`make layout`), which writes `build/gds/stilmon_comp.gds` with the single cell stilmon_comp. Every device is placed and wired explicitly in the script, with the shapes of `layout/devices.py` and no placer or router. The block is 89.5 um wide and 71.2 um high. A logic row runs along the bottom with a routing channel above it, and the analog front end, the bias refresh switches and the hold capacitors are stacked above the channel.

| Region, bottom to top | Devices | Guard |
|---|---|---|
| Delay loads | the 4 um x 4 um MIM of XDE1, XDE2, XDA1 and XDA2, under their delay cells | none |
| Logic row | XIE1, XIE2, XDE1, XDE2, XIE3, XIE4, XIA1, XIA2, XDA1, XDA2, XGZ, XIZ, XIZ2, XGR, XIR, XGI, XII, XGB, XIL1, XIL2, the master and slave, XON and XOP, and the refresh drive XRN and XRP at the right end | p-tap strip on VSSA below, n-tap strip on VDDA above |
| Channel | 15 metal 1 tracks at 0.5 um pitch | none |
| Plate switches | XPRN and XPIN, then XPIP and XPRP, each two fingers | a p-tap ring around the nfets, an n-tap ring around the pfets |
| Coupling capacitor | XC0, 22 um x 22 um, right of the plate switches | none |
| Stages | XS1 with XZ1, XC1 (9 um x 9 um), XS2 with XZ2, XS3 | for each stage a p-tap ring around the switch and the sink, and an n-tap ring around the header and the input pfet |
| Bias refresh | XBS1, XBS2 and XBS3 in one row, each above its own stage | p-tap ring on VSSA |
| Hold capacitors | XCB1, XCB2, XCB3 and XCR side by side | none |

Each stage is a column. The auto-zero switch sits at the bottom of the p-tap ring with the sink above it, and the header and the input pfet sit in the n-tap ring above the sink. The sinks have 2 um gates: XS1 is two fingers of 8 um, XS2 four fingers of 8 um and XS3 four fingers of 6 um. The pfets of all three stages are on one line, above the tallest sink. XC1 sits in the gap between the first two stages, so OUT1 and HOLD2 stay short.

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

The nets that the testbenches probe carry their schematic names as labels in the top cell: HOLD1, HOLD2, OUT1, OUT2 and OUT3 on their metal 2 lines and PLATE on its metal 3 wire. The extracted netlist keeps these names.

## Matching

- The auto-zero switch and its two half-size dummies share one diffusion in the order HOLD dummy, switch, OUT dummy, so each dummy sits on the terminal whose charge it takes. XZ1 and XZ2 are drawn alike. The dummy gates (ZSBL) are joined below the diffusion and the switch gate (ZS) is contacted above it, because the two gate lines would otherwise cross.
- All sinks have their gate bars on top and all stage pfets have theirs below. Every sink has its sources at both ends, so the current flows the same way in each pair of fingers.
- The four plate switches have their gate bars below, with the PLATE column in the middle of each device.

## Routing

Local wiring is on metal 1. Every logic pin rises on metal 2 to its track in the channel, and every front-end pin comes down on metal 2 to the same channel. `channel()` refuses two nets that overlap on one track or whose metal 2 risers come closer than 0.14 um, since such a short is no DRC error. The stage lines run vertically on metal 2 at fixed offsets from the header (header gate, stage input, sink gate, output). The inputs are reached from the capacitor top plates on metal 4, and the hold capacitors reach the sink gate lines on metal 4 above the stages.

PLATE is one metal 3 wire of about 9 um from the middle columns of the four plate switches into the bottom plate of XC0. Every MIM has its top plate on metal 4 and its bottom plate on metal 3, reached from metal 2 at its left edge. No metal 1 or 2 runs under a capm that is not its own, and every other metal 3 shape stays at least 1.2 um from a bottom plate.

Each net has a fixed channel track, written in the script. A net that comes down from the front end must sit above every net whose pin rises at nearly the same x, and two nets may share a track only where their spans do not overlap. The REFRESH run to its capacitor lies above the VB3 run, because VB3 passes under the REFRESH capacitor on its way to the third stage.

## Results

`signoff run signoff/stilmon_comp.toml -j 2` ended in SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full rules, 110 devices and 9 ports matched, 6370 um^2 (stilmon_comp.area_um2) and 442.9 fF of extracted wiring (stilmon_comp.wiring_fF), with the XS3 sink at 24 um. The row comp_settle on the extracted netlist from that run:

| Corner | settle_ns | Limit |
|---|---|---|
| tt | 347.1 | 1000 |
| ss_cold | 589.4 | 1000 |
| ff_hot | 318.6 | 1000 |

Extracted wiring on the sensitive nets, from the run before XS3 was widened (the front end did not move):

| Net | Total (fF) | To VSSA and VDDA (fF) | Largest part |
|---|---|---|---|
| PLATE | 60.5 | 12.0 | 42.2 fF to HOLD1, metal 4 over metal 3 across XC0 |
| HOLD1 | 48.2 | 3.3 | the same 42.2 fF |
| OUT1 | 16.0 | 4.8 | 7.5 fF to HOLD2, metal 4 over metal 3 across XC1 |
| HOLD2 | 11.4 | 1.9 | the same 7.5 fF |
| OUT2 | 8.1 | 3.2 | 3.4 fF to VB2 along the sink drains |
| OUT3 | 6.1 | 2.2 | 1.7 fF to VB3 along the sink drains |

### Decision bench

The decision bench runs on the extracted comparator in `signoff run signoff/stilmon.toml`. With the XS3 sink at 24 um, in the clean-clone `.ci/run` of commit 27dcc26:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| offset_mv | −0.27 | −0.21 | −0.16 | ±1 |
| ramp_errors | 0 | 0 | 0 | 0 |
| lag_rise_clocks | 0.307 | 0.318 | 0.319 | |
| lag_fall_clocks | 0.314 | 0.342 | 0.324 | |
| lag_clocks | 0.314 | 0.342 | 0.324 | 0.5 |
| decision_errors | 0 | 0 | 0 | 0 |

Before XS3 was widened (12 um), the falling ramp at ss_cold was decided wrongly on the extracted netlist (see Comparator lag after extraction). At ss, 85 C and 1.62 V, a corner crossing, the falling ramp is still decided wrongly (see Runs at the corner crossings).

## Open points

- The falling-ramp case fails at ss, 85 C and 1.62 V (see Runs at the corner crossings).
- The schematic keeps the single-finger junction areas of the sinks (ad and as of 0.29 um times the width). The drawn sinks share their drains between fingers and have less drain area, which the extracted netlist carries. LVS does not compare junction areas.
