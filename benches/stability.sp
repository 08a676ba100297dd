Stilmon loop gain of every feedback loop
* The reset buffer loop is opened at its inverting input in the reset and the
* auto-zero states. Each comparator stage loop is opened at its input gate in a
* copy of the front end in the auto-zero state. Every loop is opened with 1 MH
* in series and injected through 1 F.

.param rston=1 azon=0

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vlog vlog 0 {vlogic}
Iref iref 0 200n
Rref iref 0 100g
Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* LOGIC LEVELS
Vben ben_src 0 {vdd}
Rben ben_src ben_a 1k
Xben ben_a 0 0 vlog vlog buf_en sky130_fd_sc_hd__buf_1
Vrst rst_src 0 {rston*vdd}
Rrst rst_src rst_a 1k
Xrst rst_a 0 0 vlog vlog rst sky130_fd_sc_hd__buf_1

* BLOCK WITH THE LOOP OPEN
* The parts of stilmon_integ are placed one by one so that VRST can be broken from the inverting input.
* The buffer takes VMID itself, which its held sample equals at DC.
Xbuffer vdda 0 vbn vmid buf_en rst inm vrst stilmon_integ_buffer
Xswitch vdda 0 rst int vrst rstd dn stilmon_integ_switch
Xarray int 0 stilmon_integ_array
Cw_int int 0 20f
Cw_vrst vrst 0 10f
Lbreak vrst inm 1meg
Cinject inm inject 1
Vinject inject 0 dc 0 ac 1

* CLOSED-LOOP COPY
* A whole stilmon_integ on its own bias shows that the open loop sits at the closed-loop operating point.
Iref_copy iref_copy 0 200n
Rref_copy iref_copy 0 100g
Xbias_copy vdda 0 iref_copy vbp_copy vbpc_copy vbnc_copy vmid_copy vbn_copy stilmon_bias
Xcopy vdda 0 vbn_copy vmid_copy rst buf_en int_copy vrst_copy stilmon_integ
Rsens_copy sens int_copy 100meg
Csens_copy int_copy 0 2p

* SENSOR MODEL
Vsens sens 0 {vdd/2}
Rsens sens int 100meg
Csens int 0 2p

* COMPARATOR PLATE
* The plate sits on VRST through its switch while AZ is high, and on INT otherwise.
XMaz vrst az_gate plate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin int in_gate plate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vaz az_gate 0 {azon*vdd}
Vin in_gate 0 {(1-azon)*vdd}
XCaz plate 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=15

* COMPARATOR FRONT END, AUTO-ZERO STATE
.param vmid={vdd/2}
vmid mid 0 {vmid}
von on 0 {vdd}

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
xs1a vdda 0 vbn 0 g1a out1a stilmon_comp_stage wsink=24
xz1a vdda 0 hold1a out1a on 0 stilmon_comp_switch
xc1a hold2a out1a sky130_fd_pr__cap_mim_m3_1 w=9 l=9
cp1a out1a 0 5f
cw2a hold2a 0 2f
xs2a vdda 0 vbn 0 hold2a out2a stilmon_comp_stage wsink=32
xz2a vdda 0 hold2a out2a on 0 stilmon_comp_switch
xs3a vdda 0 vbn vdda out2a out3a stilmon_comp_stage wsink=24

* COPY B, SECOND STAGE LOOP
rrefb mid refb 2k
xprnb plateb on refb 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprpb plateb 0 refb vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cpb plateb 0 35f
xc0b hold1b plateb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwb hold1b 0 3f
xs1b vdda 0 vbn 0 hold1b out1b stilmon_comp_stage wsink=24
xz1b vdda 0 hold1b out1b on 0 stilmon_comp_switch
xc1b hold2b out1b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
cp1b out1b 0 5f
cw2b hold2b 0 2f
lbrkb hold2b g2b 1meg
cinjb g2b injb 1
vinjb injb 0 dc 0 ac 1
xs2b vdda 0 vbn 0 g2b out2b stilmon_comp_stage wsink=32
xz2b vdda 0 hold2b out2b on 0 stilmon_comp_switch
xs3b vdda 0 vbn vdda out2b out3b stilmon_comp_stage wsink=24

.control
set num_threads=1
* KLU, because Sparse loses precision beside the 1 MH breaks and 1 F injections.
* With the integrator's parallel units merged, the first stage loop gain was ragged above 10 kHz.
option klu
save v(vrst) v(inm) v(vrst_copy) v(hold1a) v(g1a) v(hold2b) v(g2b)

* RESET STATE
set state = reset
  op
  let match = (v(vrst) - v(vrst_copy))*1000
  echo "op_match_{$state}_mv = $&match"
  ac dec 40 10 10g
  let loop = -v(vrst)/v(inm)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  let ugf = 0
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf
  let pm = 180 + phase_ugf
  let ok = ugf gt 0
  if ok
    echo "phase_margin_deg = $&pm"
  else
    echo "phase_margin_deg = -999"
  end
  echo "pm_{$state}_deg = $&pm"
  echo "ugf_{$state}_hz = $&ugf"
  echo "loop_gain_{$state}_db = $&dc_db"

* COMPARATOR STAGES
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

* AUTO-ZERO STATE
alterparam rston=0
alterparam azon=1
reset
set state = autozero
  op
  * The copy's VMID sample has no DC path with RST low, so an operating point
  * cannot hold it, and the copy is compared in the reset state alone.
  ac dec 40 10 10g
  let loop = -v(vrst)/v(inm)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  let ugf = 0
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf
  let pm = 180 + phase_ugf
  let ok = ugf gt 0
  if ok
    echo "phase_margin_deg = $&pm"
  else
    echo "phase_margin_deg = -999"
  end
  echo "pm_{$state}_deg = $&pm"
  echo "ugf_{$state}_hz = $&ugf"
  echo "loop_gain_{$state}_db = $&dc_db"
.endc
.end
