Threshold shift from a VDDA step between reset and auto-zero (stilmon_integ, stilmon_comp)

.param tclk=250n tstart=10n
.param vstep=0
.param tstep={tstart + (2*263 + 100)*tclk}

* SUPPLIES AND BIAS
* VDDA steps 100 clocks into the window of the third trial, between its
* reset and its auto-zero.
Vdda vdda 0 pwl(0 {vdd} {tstep} {vdd} {tstep + 1u} {vdd + vstep})
Vlogic vlogic 0 {vlogic}
Iref iref 0 200n
Rref iref 0 100G
Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* CONTROL
* Three trials of the control table: RST and BUF_EN on clocks 0 to 5,
* BUF_EN and AZ on 256 to 260, CMP_EN on 256 to 262.
.func at(k) {tstart + k*tclk}
Vrst rst_source 0 pulse(0 {vlogic} {at(0)} 1n 1n {6*tclk - 1n} {263*tclk})
Vbuf_en buf_en_source 0 pwl(0 0 {at(0)} 0 {at(0)+1n} {vlogic} {at(6)} {vlogic} {at(6)+1n} 0
+ {at(256)} 0 {at(256)+1n} {vlogic} {at(261)} {vlogic} {at(261)+1n} 0
+ {at(263)} 0 {at(263)+1n} {vlogic} {at(269)} {vlogic} {at(269)+1n} 0
+ {at(519)} 0 {at(519)+1n} {vlogic} {at(524)} {vlogic} {at(524)+1n} 0
+ {at(526)} 0 {at(526)+1n} {vlogic} {at(532)} {vlogic} {at(532)+1n} 0
+ {at(782)} 0 {at(782)+1n} {vlogic} {at(787)} {vlogic} {at(787)+1n} 0)
Vaz az_source 0 pulse(0 {vlogic} {at(256)} 1n 1n {5*tclk - 1n} {263*tclk})
Vcmp_en cmp_en_source 0 pulse(0 {vlogic} {at(256)} 1n 1n {7*tclk - 1n} {263*tclk})
Rrst rst_source rst_pin 1k
Rbuf_en buf_en_source buf_en_pin 1k
Raz az_source az_pin 1k
Rcmp_en cmp_en_source cmp_en_pin 1k
Xrst_driver rst_pin 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
Xbuf_en_driver buf_en_pin 0 0 vlogic vlogic buf_en sky130_fd_sc_hd__buf_2
Xaz_driver az_pin 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
Xcmp_en_driver cmp_en_pin 0 0 vlogic vlogic cmp_en sky130_fd_sc_hd__buf_2

* SENSOR
* Returned to its own mid-rail source, which does not follow VDDA.
Vsense sense_mid 0 {vdd/2}
Rsensor int sense_mid 100Meg
Csensor int sense_mid 2p

* INTEGRATOR AND COMPARATOR
Xinteg vdda 0 vbn vmid rst buf_en int vrst stilmon_integ
Xcomp vdda 0 vbn int vrst cmp_en az 0 dout stilmon_comp
Cdout dout 0 2f

* The VMID sample starts where an earlier reset left it.
.ic v(int)={vdd/2} v(xinteg.held)={vdd/2}

.control
set num_threads=1
save v(int) v(vrst)
let release = 10n + 532*250n + 100n
let autozero_end = 10n + 787*250n - 10n
let tstop = 10n + 789*250n
set release = $&release
set autozero_end = $&autozero_end
set tstop = $&tstop
* no step, then VDDA 20 mV up and 20 mV down, the swing of 10 mV peak ripple
alterparam vstep=0
reset
tran 5n $tstop 0 50n
meas tran int_released find v(int) at=$release
meas tran vrst_zeroed find v(vrst) at=$autozero_end
let threshold = (vrst_zeroed - int_released)*1000
echo "threshold_level_mv = $&threshold"
set base = $&threshold

foreach step 20m -20m
  alterparam vstep=$step
  reset
  tran 5n $tstop 0 50n
  meas tran int_released find v(int) at=$release
  meas tran vrst_zeroed find v(vrst) at=$autozero_end
  let shift = (vrst_zeroed - int_released)*1000 - $base
  echo "threshold_shift_mv = $&shift"
end
.endc
.end
