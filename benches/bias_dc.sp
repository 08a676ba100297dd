* stilmon_bias operating point and start-up

* SUPPLY AND REFERENCE
Vdda vdda 0 pwl(0 0 10u {vdd})
Iref iref 0 200n
Rref iref 0 100G
* The reference is a transistor output that cannot pull its pin below VSSA,
* unlike an ideal source, which drives VBP many volts negative while VDDA ramps.
Dref 0 iref reference_compliance
.model reference_compliance d(is=1e-15)

Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* VBN CURRENT PROBE
* A copy of the VBN diode with its drain held at VBN carries the diode's current.
Vprobe vbnd 0 dc 0
Eprobe vbnp vbnd vbn 0 1
XMprobe vbnp vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vdda) v(vbp) v(vbpc) v(vbnc) v(vmid) v(vbn) i(vdda) i(vprobe)
tran 20n 150u

* FINAL VALUES
meas tran vbp_v find v(vbp) at=149u
meas tran vbpc_v find v(vbpc) at=149u
meas tran vbnc_v find v(vbnc) at=149u
meas tran vmid_v find v(vmid) at=149u
meas tran vbn_v find v(vbn) at=149u
meas tran vdd_v find v(vdda) at=149u
meas tran ivbn avg i(vprobe) from=140u to=150u
meas tran ivdd avg i(vdda) from=140u to=150u

let vmid_error_mv = 1000*(vmid_v - vdd_v/2)
let vbn_current_na = -1e9*ivbn
let vdd_current_na = -1e9*ivdd
let vbp_vsg_v = vdd_v - vbp_v
let vbpc_vsg_v = vdd_v - vbpc_v
echo "vbp_v = $&vbp_v"
echo "vbp_vsg_v = $&vbp_vsg_v"
echo "vbpc_v = $&vbpc_v"
echo "vbpc_vsg_v = $&vbpc_vsg_v"
echo "vbnc_v = $&vbnc_v"
echo "vbn_v = $&vbn_v"
echo "vmid_error_mv = $&vmid_error_mv"
echo "vbn_current_na = $&vbn_current_na"
echo "bias_supply_na = $&vdd_current_na"

* START-UP
* Settled is the last time that any bias leaves a 2 mV band around its final value.
let tol = 0.002
let e1 = abs(v(vbp) - vbp_v) - tol
let e2 = abs(v(vbpc) - vbpc_v) - tol
let e3 = abs(v(vbnc) - vbnc_v) - tol
let e4 = abs(v(vmid) - vmid_v) - tol
let e5 = abs(v(vbn) - vbn_v) - tol
let emax = e1
let emax = (e2 gt emax)*e2 + (e2 le emax)*emax
let emax = (e3 gt emax)*e3 + (e3 le emax)*emax
let emax = (e4 gt emax)*e4 + (e4 le emax)*emax
let emax = (e5 gt emax)*e5 + (e5 le emax)*emax
let tsettle = -1
meas tran tsettle when emax=0 fall=last
if tsettle < 0
  echo "bias start-up not found"
  quit 1
end
let bias_settle_us = 1e6*(tsettle - 10u)
echo "bias_settle_us = $&bias_settle_us"
.endc
.end
