.subckt stilmon_bias VDDA VSSA IREF VBP VBPC VBNC VMID VBN

* REFERENCE
* IREF is drawn out of the cascode drain, which is also the mirror gate, so the
* reference devices sit at the same drain voltage as the mirror devices in the cell.
Riref IREF VBP sky130_fd_pr__res_generic_m1 w=0.5 l=1 $ short metal 1 link, so IREF and VBP are two ports
XMR1 ar VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched unit, 100 nA at gm/Id 15
XMR2 ar VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched unit
XSR br VSSA ar VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the cell's steering switch
XCR VBP VBPC br VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as cell cascodes

* NMOS CASCODE GATE
XMNC VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched unit, 100 nA
XDN1 VBNC VBNC dn1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six in series sets about 0.29 V on the sink mirror
XDN2 dn1 VBNC dn2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XDN1
XDN3 dn2 VBNC dn3 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XDN1
XDN4 dn3 VBNC dn4 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XDN1
XDN5 dn4 VBNC dn5 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XDN1
XDN6 dn5 VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XDN1

* PMOS CASCODE GATE
XSN1 VBPC VBNC sn1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the VBNC stack, 100 nA
XSN2 sn1 VBNC sn2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XSN1
XSN3 sn2 VBNC sn3 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XSN1
XSN4 sn3 VBNC sn4 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XSN1
XSN5 sn4 VBNC sn5 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XSN1
XSN6 sn5 VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XSN1
XDP1 dp1 VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series sets about 0.34 V on the PMOS mirrors
XDP2 VBPC VBPC dp1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit as XDP1

* VBN
XMB ab VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched unit, 100 nA
XSB bb VSSA ab VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same drain voltage as the reference
XCB VBN VBPC bb VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the reference cascode XCR, so VBN copies the reference current
XDB VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed by the VBN interface

* MIDRAIL STACK
* Each device sits in its own well tied to its source, so both see the same
* bias and the stack splits VDDA evenly.
XV1 VMID VMID VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 9 nA at typical, equal halves
XV2 VSSA VSSA VMID VMID sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to XV1, so the stack splits VDDA evenly
* Both top plates are on VMID, so the bottom-plate load falls on the rails
* and the ramp of VDDA divides evenly.
XCV1 VMID VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF each side against kicks
XCV2 VMID VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
