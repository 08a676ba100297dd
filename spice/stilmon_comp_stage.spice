* GAIN STAGES
* Drawn cells, one for each sink width: XS1 and XS3 take the 24 um stage, XS2 the 32 um one.
.subckt stilmon_comp_stage VDDA VSSA VBN ENB IN OUT
XMH S ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header, long against off-state leakage at ff and 85 C
XMP OUT IN S VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion for gm/Id near 17
XMN OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 100 nA/um mirror of VBN, 2.4 uA
.ends stilmon_comp_stage

.subckt stilmon_comp_stage_wide VDDA VSSA VBN ENB IN OUT
XMH S ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header, long against off-state leakage at ff and 85 C
XMP OUT IN S VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion for gm/Id near 17
XMN OUT VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 100 nA/um mirror of VBN, 3.2 uA
.ends stilmon_comp_stage_wide

* AUTO-ZERO SWITCH
* An nfet alone, since the held level stays below 1.1 V at every corner, and a pfet leaks too much
* at ff and 85 C. Half-size dummies on both sides take its channel charge. Their gate (ONBL) rises
* one gate delay after ON falls, so that a dummy turns on only once the main device is off.
.subckt stilmon_comp_switch VDDA VSSA HOLD OUT ON ONBL
XMN HOLD ON OUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ below 50 kOhm at ss, long against leakage
XMNH HOLD ONBL HOLD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the main area
XMNO OUT ONBL OUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the main area
.ends stilmon_comp_switch
