Reset buffer loop gain in the reset and auto-zero states (stilmon_integ)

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
Xbuffer vdda 0 vbn vmid buf_en rst inm vrst stilmon_integ_buffer
Xswitch vdda 0 rst int vrst stilmon_integ_switch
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

.control
set num_threads=1
save v(vrst) v(inm) v(vrst_copy)

* RESET STATE
set state = reset
  op
  let match = (v(vrst) - v(vrst_copy))*1000
  echo "op_match_{$state}_mv = $&match"
  ac dec 40 10 1g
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

* AUTO-ZERO STATE
alterparam rston=0
alterparam azon=1
reset
set state = autozero
  op
  let match = (v(vrst) - v(vrst_copy))*1000
  echo "op_match_{$state}_mv = $&match"
  ac dec 40 10 1g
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
