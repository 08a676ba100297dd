* LOGIC
.subckt stilmon_comp_inv VDDA VSSA A Y
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long against off-state leakage at ff and 85 C
.ends stilmon_comp_inv

.subckt stilmon_comp_nand2 VDDA VSSA A B Y
XMN1 Y A X VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMN2 X B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMP1 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage at ff and 85 C
XMP2 Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage at ff and 85 C
.ends stilmon_comp_nand2

.subckt stilmon_comp_nor2 VDDA VSSA A B Y
XMP1 X A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long against off-state leakage at ff and 85 C
XMP2 Y B X VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long against off-state leakage at ff and 85 C
XMN1 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMN2 Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends stilmon_comp_nor2

.subckt stilmon_comp_nor3 VDDA VSSA A B C Y
XMP1 X1 A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long against off-state leakage at ff and 85 C
XMP2 X2 B X1 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long against off-state leakage at ff and 85 C
XMP3 Y C X2 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long against off-state leakage at ff and 85 C
XMN1 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMN2 Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMN3 Y C VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends stilmon_comp_nor3

* Non-inverting delay of a few ns, a slow inverter into a MIM load and a fast one.
.subckt stilmon_comp_delay VDDA VSSA A Y
XMN1 YB A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for a slow edge
XMP1 YB A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for a slow edge
XC YB VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF load
XMN2 Y YB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMP2 Y YB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long against off-state leakage at ff and 85 C
.ends stilmon_comp_delay

* COMPARATOR
.subckt stilmon_comp VDDA VSSA VBN IN REF EN AZ LATCH DOUT

* enable, auto-zero and plate drives
* Order at AZ rise: IN opens, REF closes, then the auto-zero switches close. At AZ fall the auto-zero
* switches open first, then REF opens and IN closes, so the stored level is taken with the plate on REF.
* While EN is low the plate rests on REF, which keeps the coupling capacitor off INT during the window.
XIE1 VDDA VSSA EN ENB stilmon_comp_inv
XIE2 VDDA VSSA ENB ENS stilmon_comp_inv
XIA1 VDDA VSSA AZ AZB stilmon_comp_inv
XIA2 VDDA VSSA AZB AZS stilmon_comp_inv
XDA1 VDDA VSSA AZS D1 stilmon_comp_delay
XDA2 VDDA VSSA D1 D2 stilmon_comp_delay
XDE1 VDDA VSSA ENS E1 stilmon_comp_delay
XDE2 VDDA VSSA E1 E2 stilmon_comp_delay
XIE3 VDDA VSSA E2 E2B stilmon_comp_inv
XIE4 VDDA VSSA E1 HEADB stilmon_comp_inv
XGZ VDDA VSSA AZS D2 ZSB stilmon_comp_nand2
XIZ VDDA VSSA ZSB ZS stilmon_comp_inv
XIZ2 VDDA VSSA ZS ZSBL stilmon_comp_inv
XGR VDDA VSSA D1 E2B RSB stilmon_comp_nor2
XIR VDDA VSSA RSB RS stilmon_comp_inv
XGI VDDA VSSA ENB AZS D2 IS stilmon_comp_nor3
XII VDDA VSSA IS ISB stilmon_comp_inv

* plate switches
XPRN PLATE RS REF VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices sit near threshold at mid-rail at ss and 1.62 V
XPRP PLATE RSB REF VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, both devices sit near threshold at mid-rail at ss and 1.62 V
XPIN PLATE IS IN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, both devices sit near threshold at mid-rail at ss and 1.62 V
XPIP PLATE ISB IN VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, both devices sit near threshold at mid-rail at ss and 1.62 V

* held stage bias
* Each stage's sink gate is refreshed from VBN while EN is low and held on its own capacitor while
* the comparator runs, so that kicks on VBN after auto-zero cannot move a stage current, and the
* output swings of one stage cannot reach another. The stage headers follow a few ns later.
* The refresh gate has a slow edge, so the switch charge goes to the hold capacitors and not to VBN.
XRN REFRESH ENS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, turns the refresh switches off over tens of ns
XCR REFRESH VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF for the slow edge
XRP REFRESH ENS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for a slow edge
XBS1 VB1 REFRESH VBN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ refresh switch
XCB1 VB1 VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 0.2 mV for 0.2 fC of switch charge
XBS2 VB2 REFRESH VBN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ refresh switch
XCB2 VB2 VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XBS3 VB3 REFRESH VBN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ refresh switch
XCB3 VB3 VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, the latch input stage needs no precise current

* input coupling
XC0 HOLD1 PLATE sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF sets switch-charge offset and kT/C

* first stage
XS1 VDDA VSSA VB1 HEADB HOLD1 OUT1 stilmon_comp_stage $ 2.4 uA, falling lag within a third of a clock at ss, 85 C, 1.62 V
XZ1 VDDA VSSA HOLD1 OUT1 ZS ZSBL stilmon_comp_switch

* interstage coupling
XC1 HOLD2 OUT1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF, well above the second stage gate

* second stage
XS2 VDDA VSSA VB2 HEADB HOLD2 OUT2 stilmon_comp_stage_wide $ 3.2 uA, slews back from the rail it hits when AZ falls
XZ2 VDDA VSSA HOLD2 OUT2 ZS ZSBL stilmon_comp_switch

* latch input stage, off during auto-zero so that no mid-rail level reaches the latch
XGB VDDA VSSA ENS AZB BUFB stilmon_comp_nand2
XS3 VDDA VSSA VB3 BUFB OUT2 OUT3 stilmon_comp_stage $ 2.4 uA for the falling lag, wider moves its trip point and the offset

* latch clock
XIL1 VDDA VSSA LATCH LB stilmon_comp_inv
XIL2 VDDA VSSA LB LC stilmon_comp_inv

* master, transparent while LATCH is low
XMTN OUT3 LB M1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XMTP OUT3 LC M1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage at ff and 85 C
XMIN M2 M1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar while OUT3 resolves
XMIP M2 M1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar while OUT3 resolves
XMFN M3 M2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XMFP M3 M2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage at ff and 85 C
XMKN M3 LC M1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XMKP M3 LB M1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage at ff and 85 C

* slave, transparent while LATCH is high
XSTN M2 LC S1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XSTP M2 LB S1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage at ff and 85 C
XSIN S2 S1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XSIP S2 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage at ff and 85 C
XSFN S3 S2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XSFP S3 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage at ff and 85 C
XSKN S3 LB S1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XSKP S3 LC S1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage at ff and 85 C

* output, high when IN is above REF
XON DOUT S2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XOP DOUT S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long against off-state leakage at ff and 85 C

.ends stilmon_comp
