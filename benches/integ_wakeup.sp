Reset buffer wake-up and INT settling (stilmon_integ)

.param step=0.5 rsthi={vdd} ton=20n tonw=3u iin=200n vrst0=0

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Iref iref 0 200n
Rref iref 0 100g
Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* LOGIC DRIVE
Vben ben_src 0 pulse(0 {vdd} {ton} 1n 1n {tonw} 10u)
Rben ben_src ben_a 1k
Xben ben_a 0 0 vdda vdda buf_en sky130_fd_sc_hd__buf_1
Vrst rst_src 0 pulse(0 {rsthi} {ton} 1n 1n {tonw} 10u)
Rrst rst_src rst_a 1k
Xrst rst_a 0 0 vdda vdda rst sky130_fd_sc_hd__buf_1

* SENSOR MODEL
Vsens sens 0 {vdd/2}
Rsens sens int 100meg
Csens int 0 2p
Iin 0 int {iin}

* COMPARATOR PLATE ON VRST
XMaz vrst vdda plate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCaz plate 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=15

Xdut vdda 0 vbn vmid rst buf_en int vrst stilmon_integ

* The VMID sample starts where the previous trial's reset left it.
.ic v(int)={vdd/2+step} v(vrst)={vdd/2+vrst0} v(xdut.held)={vdd/2}

.control
set num_threads=1
save v(int) v(vrst) v(buf_en) v(vbn)

* STATE 1 STEPS
foreach s 0.5 -0.5 0.8 -0.8
  alterparam step=$s
  reset
  tran 1n 3.02u 0 2n
  meas tran t_en when v(buf_en)=0.9 rise=1
  meas tran v_final avg v(int) from=2.98u to=3.02u
  let e = abs(v(int) - v_final)
  let t_last = 0
  meas tran t_last when e=0.3m cross=last
  let ok = t_last gt t_en
  if ok
    let settle = (t_last - t_en)*1e9
  else
    let settle = 1e6
  end
  echo "settle_ns = $&settle"
  echo "int_settle_step_{$s}_ns = $&settle"
end

* STATE 2
alterparam step=0
alterparam rsthi=0
alterparam vrst0=0.05
alterparam tonw=2u
reset
tran 1n 2.3u 0 0.5n
meas tran t_en when v(buf_en)=0.9 rise=1
meas tran t_off when v(buf_en)=0.9 fall=1
let t_ref = t_off - 2n
meas tran v_final find v(vrst) at=t_ref
let e = abs(v(vrst) - v_final)
let t_last = 0
meas tran t_last when e=0.2m cross=last to=2.015u
let ok = (t_last gt t_en) and (t_last lt t_ref)
if ok
  let settle = (t_last - t_en)*1e9
else
  let settle = 1e6
end
echo "settle_ns = $&settle"
echo "vrst_settle_ns = $&settle"
meas tran v_at_off find v(vrst) at=t_off
let t_2 = t_off + 2n
let t_100 = t_off + 100n
meas tran v_2 find v(vrst) at=t_2
meas tran v_100 find v(vrst) at=t_100
let glitch = (v_2 - v_at_off)*1000
let drift = (v_100 - v_at_off)*1000
echo "vrst_off_glitch_mv = $&glitch"

* VBN DISTURBANCE AT BOTH EDGES
let t_pre = t_en - 2n
meas tran vbn_0 find v(vbn) at=t_pre
let vbn_dev = abs(v(vbn) - vbn_0)
meas tran vbn_on_max max vbn_dev from=t_pre to=t_ref
meas tran vbn_off_max max vbn_dev from=t_off to=2.3u
let t_vbn = t_en
meas tran t_vbn when vbn_dev=1m cross=last to=t_ref
let vbn_recover = (t_vbn - t_en)*1e9
let vbn_kick = vbn_on_max*1000
let vbn_kick_off = vbn_off_max*1000
echo "vbn_kick_on_mv = $&vbn_kick"
echo "vbn_kick_off_mv = $&vbn_kick_off"
echo "vbn_recover_ns = $&vbn_recover"
echo "vrst_off_100ns_mv = $&drift"
.endc
.end
