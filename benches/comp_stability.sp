stilmon_comp auto-zero loop stability

* Two copies of the comparator front end in the auto-zero state. Copy A breaks the first stage's
* loop at its input gate, copy B the second stage's, each with 1 MH in series and 1 F of injection.
* The loop gain is -v(return)/v(gate).

.param vmid={vdd/2}

* SUPPLIES
vdd vdda 0 {vdd}
vbias vbias 0 {vdd}
vmid mid 0 {vmid}
von on 0 {vdd}

* VBN STAND-IN
ibn vbias vbn 100n
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IDLE BLOCK
* Instantiated powered down so that its stage and switch subcircuits are loaded.
xidle vdda 0 vbn mid mid 0 0 0 idle_dout stilmon_comp

* COPY A, FIRST STAGE LOOP
rrefa mid refa 2k
xprna platea on refa 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprpa platea 0 refa vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cpa platea 0 35f
xc0a hold1a platea sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwa hold1a 0 3f
lbrka hold1a g1a 1meg
cinja g1a inja 1
vinja inja 0 dc 0 ac 1
xs1a vdda 0 vbn 0 g1a out1a stilmon_comp_stage wsink=8
xz1a vdda 0 hold1a out1a on 0 stilmon_comp_switch
xc1a hold2a out1a sky130_fd_pr__cap_mim_m3_1 w=9 l=9
cp1a out1a 0 5f
cw2a hold2a 0 2f
xs2a vdda 0 vbn 0 hold2a out2a stilmon_comp_stage wsink=4
xz2a vdda 0 hold2a out2a on 0 stilmon_comp_switch
xs3a vdda 0 vbn vdda out2a out3a stilmon_comp_stage wsink=3

* COPY B, SECOND STAGE LOOP
rrefb mid refb 2k
xprnb plateb on refb 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprpb plateb 0 refb vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cpb plateb 0 35f
xc0b hold1b plateb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwb hold1b 0 3f
xs1b vdda 0 vbn 0 hold1b out1b stilmon_comp_stage wsink=8
xz1b vdda 0 hold1b out1b on 0 stilmon_comp_switch
xc1b hold2b out1b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
cp1b out1b 0 5f
cw2b hold2b 0 2f
lbrkb hold2b g2b 1meg
cinjb g2b injb 1
vinjb injb 0 dc 0 ac 1
xs2b vdda 0 vbn 0 g2b out2b stilmon_comp_stage wsink=4
xz2b vdda 0 hold2b out2b on 0 stilmon_comp_switch
xs3b vdda 0 vbn vdda out2b out3b stilmon_comp_stage wsink=3

.control
set num_threads=1
save v(hold1a) v(g1a) v(hold2b) v(g2b)
ac dec 40 1k 10g
let t1 = -v(hold1a)/v(g1a)
let t2 = -v(hold2b)/v(g2b)
let m1 = abs(t1)
let m2 = abs(t2)
let p1 = 180*cph(t1)/pi
let p2 = 180*cph(t2)/pi
meas ac dc1 find m1 at=1k
meas ac dc2 find m2 at=1k
meas ac fu1 when m1=1 fall=1
meas ac fu2 when m2=1 fall=1
meas ac ph1 find p1 at=fu1
meas ac ph2 find p2 at=fu2
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let g1db = 20*log10(dc1)
let g2db = 20*log10(dc2)
let f1m = fu1/1e6
let f2m = fu2/1e6
echo "stage1_loop_gain_db = $&g1db"
echo "stage1_unity_mhz = $&f1m"
echo "stage1_phase_margin_deg = $&pm1"
echo "phase_margin_deg = $&pm1"
echo "stage2_loop_gain_db = $&g2db"
echo "stage2_unity_mhz = $&f2m"
echo "stage2_phase_margin_deg = $&pm2"
echo "phase_margin_deg = $&pm2"
.endc
.end
