* Stilmon wake-up of the reset buffer and the comparator
* The auto-zero state runs first, from VRST one tenth of the step away from
* its level, and the reset state follows with INT one step away from VRST.

.param step=0.5 iin=200n
.param clock=250n
.param tz=20n
.param ta=3u
.param treset=3u  $ the control section uses this value too

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref iref 0 200n
Rref iref 0 100G

* SENSOR
Vsense sense_mid 0 {vdd/2}
Isensor sense_mid int {iin}
Rsensor int sense_mid 100Meg
Csensor int sense_mid 2p

* CONTROL
* AZ and BUF_EN high for five clocks, LATCH in the seventh, CMP_EN over all
* seven, then RST and BUF_EN high together for the reset state.
Vcmp_en cmp_en_source 0 pulse(0 {vlogic} {tz} 1n 1n {7*clock-1n} 1)
Vaz az_source 0 pulse(0 {vlogic} {tz} 1n 1n {5*clock-1n} 1)
Vlatch latch_source 0 pulse(0 {vlogic} {tz+6*clock} 1n 1n {clock-1n} 1)
Vrst rst_source 0 pulse(0 {vlogic} {ta} 1n 1n {treset} 1)
Vbuf_en buf_en_source 0 pwl(0 0 {tz} 0 {tz+1n} {vlogic} {tz+5*clock} {vlogic} {tz+5*clock+1n} 0
+ {ta} 0 {ta+1n} {vlogic} {ta+treset} {vlogic} {ta+treset+1n} 0)
Rcmp_en cmp_en_source cmp_en_pin 1k
Raz az_source az_pin 1k
Rlatch latch_source latch_pin 1k
Rrst rst_source rst_pin 1k
Rbuf_en buf_en_source buf_en_pin 1k
Xcmp_en_driver cmp_en_pin 0 0 vlogic vlogic cmp_en sky130_fd_sc_hd__buf_2
Xaz_driver az_pin 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
Xlatch_driver latch_pin 0 0 vlogic vlogic latch sky130_fd_sc_hd__buf_2
Xrst_driver rst_pin 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
Xbuf_en_driver buf_en_pin 0 0 vlogic vlogic buf_en sky130_fd_sc_hd__buf_2

.include $ROOT/spice/stilmon.spice

* CONVERTER, CELL IDLE
Xdut vdda 0 iref int vrst rst buf_en cmp_en az latch 0 0 0 0 0 vdda dout stilmon
Cdout dout 0 2f

* The VMID sample starts where the previous trial's reset left it.
.ic v(int)={vdd/2+step} v(vrst)={vdd/2+step/10} v(xdut.xinteg.held)={vdd/2}

.control
set num_threads=1
save int vrst buf_en az xdut.xcomp.hold1 xdut.xcomp.hold2

foreach s 0.5 -0.5 0.8 -0.8
  alterparam step=$s
  reset
  tran 1n 6.1u 0 2n

  * AUTO-ZERO STATE
  meas tran t_on when v(az)=0.9 rise=1
  meas tran t_az_off when v(az)=0.9 fall=1
  let t_ref = t_az_off - 2n
  meas tran vrst_final find v(vrst) at=t_ref
  meas tran hold1_final find v(xdut.xcomp.hold1) at=t_ref
  meas tran hold2_final find v(xdut.xcomp.hold2) at=t_ref
  let e_vrst = abs(v(vrst) - vrst_final)
  let e_hold1 = abs(v(xdut.xcomp.hold1) - hold1_final)
  let e_hold2 = abs(v(xdut.xcomp.hold2) - hold2_final)
  let t_vrst = t_on
  let t_hold1 = t_on
  let t_hold2 = t_on
  meas tran t_vrst when e_vrst=0.2m cross=last from=t_on to=t_ref
  meas tran t_hold1 when e_hold1=0.2m cross=last from=t_on to=t_ref
  meas tran t_hold2 when e_hold2=0.2m cross=last from=t_on to=t_ref
  let vrst_settle = (t_vrst - t_on)*1e9
  let comp_settle = (max(t_hold1, t_hold2) - t_on)*1e9
  echo "settle_ns = $&vrst_settle"
  echo "vrst_autozero_step_{$s}_settle_ns = $&vrst_settle"
  echo "settle_ns = $&comp_settle"
  echo "comp_step_{$s}_settle_ns = $&comp_settle"

  * RESET STATE
  meas tran t_reset when v(buf_en)=0.9 rise=2
  let t_end = t_reset + 3e-6 - 5e-9
  meas tran int_final find v(int) at=t_end
  let e_int = abs(v(int) - int_final)
  let t_int = 1
  meas tran t_int when e_int=0.3m cross=last from=t_reset to=t_end
  let ok = t_int lt t_end
  if ok
    let int_settle = (t_int - t_reset)*1e9
  else
    let int_settle = 1e6
  end
  echo "settle_ns = $&int_settle"
  echo "int_step_{$s}_settle_ns = $&int_settle"
end
.endc
.end
