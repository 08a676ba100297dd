Reset level, output resistance, trial current and hold leakage (stilmon_integ)

.param iin=0 rston=1 benon=0 tclk=250n

* SUPPLIES AND BIAS
* The bias and the logic cells have their own sources so that Vdda carries the block current alone.
Vdda vdda 0 {vdd}
Vbias vdda_bias 0 {vdd}
Vlog vlog 0 {vlogic}
Iref iref 0 200n
Rref iref 0 100g
Xbias vdda_bias 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* LOGIC DRIVE
* BUF_EN is high on clocks 0 to 5 and 256 to 260, RST on clocks 0 to 5.
Vben ben_src 0 pwl(0 {benon*vdd} 10n {benon*vdd} 11n {vdd} {10n+6*tclk} {vdd} {11n+6*tclk} 0
+ {10n+256*tclk} 0 {11n+256*tclk} {vdd} {10n+261*tclk} {vdd} {11n+261*tclk} 0)
Rben ben_src ben_a 1k
Xben ben_a 0 0 vlog vlog buf_en sky130_fd_sc_hd__buf_1
Vrst rst_src 0 pwl(0 {rston*vdd} 10n {rston*vdd} 11n {vdd} {10n+6*tclk} {vdd} {11n+6*tclk} 0)
Rrst rst_src rst_a 1k
Xrst rst_a 0 0 vlog vlog rst sky130_fd_sc_hd__buf_1

* SENSOR MODEL
Vsens sens 0 {vdd/2}
Rsens sens int 100meg
Csens int 0 2p
Iin 0 int {iin}

* COMPARATOR PLATE ON VRST
XMaz vrst vdda plate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCaz plate 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=15

Xdut vdda 0 vbn vmid rst buf_en int vrst stilmon_integ

* NET STEP COPY
* No sensor on INT, so INT moves only by the block's own charge and leakage.
Vdda_step vdda_step 0 {vdd}
Iref_step iref_step 0 200n
Rref_step iref_step 0 100g
Xbias_step vdda_step 0 iref_step vbp_step vbpc_step vbnc_step vmid_step vbn_step stilmon_bias
XMaz_step vrst_step vdda_step plate_step 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCaz_step plate_step 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=15
Xstep vdda_step 0 vbn_step vmid_step rst buf_en int_step vrst_step stilmon_integ

* HOLD COPIES
* RST stays low, and INT starts 0.4 V above, at, and 0.4 V below mid-rail with no sensor.
Vdda_hold vdda_hold 0 {vdd}
Iref_hold iref_hold 0 200n
Rref_hold iref_hold 0 100g
Xbias_hold vdda_hold 0 iref_hold vbp_hold vbpc_hold vbnc_hold vmid_hold vbn_hold stilmon_bias
Xhold_hi vdda_hold 0 vbn_hold vmid_hold 0 buf_en int_hi vrst_hi stilmon_integ
Xhold_mid vdda_hold 0 vbn_hold vmid_hold 0 buf_en int_mid vrst_mid stilmon_integ
Xhold_lo vdda_hold 0 vbn_hold vmid_hold 0 buf_en int_lo vrst_lo stilmon_integ
* Each VMID sample starts where the previous trial's reset left it.
.ic v(int_hi)={vdd/2+0.4} v(int_mid)={vdd/2} v(int_lo)={vdd/2-0.4}
.ic v(int_step)={vdd/2}
.ic v(xdut.held)={vdd/2} v(xstep.held)={vdd/2} v(xhold_hi.held)={vdd/2} v(xhold_mid.held)={vdd/2} v(xhold_lo.held)={vdd/2}

.control
set num_threads=1

* RESET LEVEL AND OUTPUT RESISTANCE
alterparam benon=1
reset
op
let vrst_offset = (v(vrst) - v(vdda)/2)*1000
let vrst_vmid = (v(vrst) - v(vmid))*1000
echo "vrst_offset_mv = $&vrst_offset"
echo "vrst_minus_vmid_mv = $&vrst_vmid"
alterparam iin=200n
reset
op
let v_plus = v(int)
let vr_plus = v(vrst)
set v_plus = $&v_plus
set vr_plus = $&vr_plus
alterparam iin=-200n
reset
op
let rout = ($v_plus - v(int))/400e-9
let rout_buffer = ($vr_plus - v(vrst))/400e-9
echo "rout_ohm = $&rout"
echo "rout_buffer_ohm = $&rout_buffer"

* ONE TRIAL
alterparam iin=0
alterparam benon=0
alterparam rston=0
reset
save i(vdda) v(int) v(vrst) v(int_hi) v(int_mid) v(int_lo) v(int_step)
tran 2n 65.76u 0 20n
meas tran q_trial integ i(vdda) from=0 to=65.76u
let iavg = -q_trial/65.76e-6*1e9
echo "iavg_na = $&iavg"
meas tran int_before find v(int) at=1.5u
meas tran int_after find v(int) at=1.6u
let release = (int_after - int_before)*1000
echo "int_release_mv = $&release"
meas tran i_reset avg i(vdda) from=1.0u to=1.5u
meas tran i_autozero avg i(vdda) from=64.5u to=65.2u
let ion_reset = -i_reset*1e6
let ion_autozero = -i_autozero*1e6
echo "ion_reset_ua = $&ion_reset"
echo "ion_autozero_ua = $&ion_autozero"
meas tran vrst_a find v(vrst) at=1.76u
meas tran vrst_b find v(vrst) at=64.0u
let vrst_hold = (vrst_b - vrst_a)*1000
echo "vrst_hold_drift_mv = $&vrst_hold"
meas tran i_off avg i(vdda) from=30u to=60u
let ioff = -i_off*1e9
echo "ioff_na = $&ioff"
meas tran hi_a find v(int_hi) at=1.6u
meas tran hi_b find v(int_hi) at=65.6u
meas tran mid_a find v(int_mid) at=1.6u
meas tran mid_b find v(int_mid) at=65.6u
meas tran lo_a find v(int_lo) at=1.6u
meas tran lo_b find v(int_lo) at=65.6u
let d_hi = abs(hi_b - hi_a)*1000
let d_mid = abs(mid_b - mid_a)*1000
let d_lo = abs(lo_b - lo_a)*1000
let drift = d_hi
if d_mid gt drift
  let drift = d_mid
end
if d_lo gt drift
  let drift = d_lo
end
echo "int_drift_mv = $&drift"
echo "int_drift_high_mv = $&d_hi"
echo "int_drift_mid_mv = $&d_mid"
echo "int_drift_low_mv = $&d_lo"

* NET STEP
* From just before RST falls to the strobe at clock 262, after the second
* BUF_EN pulse. The hold copy at mid-rail gives the leakage part alone.
meas tran step_a find v(int_step) at=1.5u
meas tran step_b find v(int_step) at=65.51u
let int_step = (step_b - step_a)*1000
echo "int_step_mv = $&int_step"
meas tran hold_a find v(int_mid) at=1.5u
meas tran hold_b find v(int_mid) at=65.51u
let step_hold = (hold_b - hold_a)*1000
echo "int_step_hold_mv = $&step_hold"
.endc
.end
