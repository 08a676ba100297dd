stilmon_comp decision, offset, kickback, current and hold leakage

* TIMING
* A trial has P clocks. EN rises at clock P-7 together with AZ, AZ falls at P-2, LATCH rises at P-1
* and EN falls at the end of the trial.
.param clk=250n
.param P=263
.param eon={P-7}
.param ntrial=6
.param vmid={vdd/2}
.param od1=1m od2=-1m od3=0.5m od4=-0.5m od5=0.8 od6=-0.8
.param iramp=0
* With full=0 only the offset, lag and ramp cases run (the model's figures and
* the temperature rows).
.param full=1
.csparam full={full}

* SUPPLIES
vdd vdda 0 {vdd}
vlog vlog 0 {vlogic}

* VBN STAND-IN
vbias vbias 0 {vdd}
ibn vbias vbn 100n
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOGIC DRIVERS
ven_s en_s 0 pulse(0 {vlogic} {eon*clk} 1n 1n {7*clk-1n} {P*clk})
vaz_s az_s 0 pulse(0 {vlogic} {eon*clk} 1n 1n {5*clk-1n} {P*clk})
vlat_s lat_s 0 pulse(0 {vlogic} {(eon+6)*clk} 1n 1n {clk-1n} {P*clk})
ren en_s en_a 1k
raz az_s az_a 1k
rlat lat_s lat_a 1k
xben en_a 0 0 vlog vlog en sky130_fd_sc_hd__buf_1
xbaz az_a 0 0 vlog vlog az sky130_fd_sc_hd__buf_1
xblat lat_a 0 0 vlog vlog latch sky130_fd_sc_hd__buf_1

* REFERENCE BUFFER STAND-IN
* 2 kOhm to VDDA/2 while the buffer is enabled (clocks 0 to 5 and the auto-zero clocks), open otherwise.
vmid mid 0 {vmid}
rref mid refs 2k
sref refs ref bufc 0 swbuf
vbufa bufa 0 pulse(0 1 0 1n 1n {6*clk-1n} {P*clk})
vbufb bufc bufa pulse(0 1 {eon*clk} 1n 1n {5*clk-1n} {P*clk})
cref ref 0 100f
.model swbuf sw vt=0.5 vh=0.1 ron=1 roff=1e13

* INTEGRATION NODE STAND-IN
* 32 pF, tied to its source until the comparator wakes, then floating so that kickback stays on it.
vin ins 0 pwl(0 {vmid+od1} {1*P*clk} {vmid+od1} {1*P*clk+1n} {vmid+od2}
+ {2*P*clk} {vmid+od2} {2*P*clk+1n} {vmid+od3} {3*P*clk} {vmid+od3} {3*P*clk+1n} {vmid+od4}
+ {4*P*clk} {vmid+od4} {4*P*clk+1n} {vmid+od5} {5*P*clk} {vmid+od5} {5*P*clk+1n} {vmid+od6})
rin ins inr 1k
sin inr in inc 0 swbuf
vinc inc 0 pulse(0 1 0 1n 1n {eon*clk-2n} {P*clk})
cint in 0 32p

* INPUT RAMP
* The sensor current keeps integrating while the comparator decides. 179.2 nA on 32 pF moves IN by
* 1.4 mV a clock, from the AZ fall to the end of the LATCH clock.
iramp 0 in pulse(0 {iramp} {(eon+5)*clk} 1n 1n {2*clk} {P*clk})

* DEVICE UNDER TEST
xdut vdda 0 vbn in ref en az latch dout stilmon_comp
adout [dout] [dd] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
cload dout 0 1f

* HOLD LEAKAGE FIXTURE
* A copy of the auto-zero switch, open, with the held side forced to its auto-zero level and the
* stage side at either rail. Its current over the hold capacitance gives the drift.
vlkhold lkhold 0 0.9
vlkout lkout 0 0
vlkon lkon 0 0
vlkonb lkonb 0 {vdd}
xleak vdda 0 lkhold lkout lkon lkonb stilmon_comp_switch

* Gear integration, because trapezoidal steps ring on the fast switch edges.
.option method=gear

.control
set num_threads=1
save v(dout) v(in) v(vbn) i(vdd) v(vdda) v(xdut.hold1) v(xdut.hold2) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.plate) v(ref)

if full > 0.5

* DECISIONS
* Kickback is the move of IN from just before AZ falls to the middle of the LATCH clock. The small
* trials give kickback_mv, and the 0.8 V trials show the charge shared by the plate.
tran 1n 394.5u 0 20n
let errors = 0
let kick = 0
let kicklarge = 0
let k = 0
let od = vector(6)
let od[0] = 1m
let od[1] = -1m
let od[2] = 0.5m
let od[3] = -0.5m
let od[4] = 0.8
let od[5] = -0.8
while k lt 6
  let tdec = (k*263 + 262.5)*250n
  let tpre = (k*263 + 261)*250n - 5n
  let tpost = tdec
  meas tran dk find v(dout) at=$&tdec
  meas tran inpre find v(in) at=$&tpre
  meas tran inpost find v(in) at=$&tpost
  let want = od[k] gt 0
  let got = dk gt 0.8
  if want ne got
    let errors = errors + 1
  end
  let dv = abs(inpost - inpre)
  if k lt 4
    if dv gt kick
      let kick = dv
    end
  else
    if dv gt kicklarge
      let kicklarge = dv
    end
  end
  let odk = od[k]
  echo "trial $&k od $&odk dout $&dk kick $&dv"
  let k = k + 1
end
let kick_mv = kick*1000
let kick_large_mv = kicklarge*1000
echo "decision_errors = $&errors"
echo "kickback_mv = $&kick_mv"
echo "kickback_large_mv = $&kick_large_mv"

* HELD LEVEL FOR THE LEAKAGE CHECK
let taz = (263 + 261)*250n - 5n
meas tran hlev find v(xdut.hold1) at=$&taz
meas tran vtopm find v(vdda) at=$&taz
set hlevel = $&hlev
set vtop = $&vtopm

* CURRENT
let tstart = 263*250n
let tstop = 2*263*250n
let ton = (263 + 256)*250n + 2n
let toff = (2*263)*250n
meas tran iavg avg i(vdd) from=$&tstart to=$&tstop
meas tran ion avg i(vdd) from=$&ton to=$&toff
let iavg_na = -iavg*1e9
let ion_ua = -ion*1e6
echo "iavg_na = $&iavg_na"
echo "ion_ua = $&ion_ua"

* VBN DISTURBANCE
let tq = (263 + 256)*250n - 10n
let tr1 = (263 + 256)*250n + 100n
let tr2 = (2*263)*250n + 100n
meas tran vbnq find v(vbn) at=$&tq
meas tran vbnmax max v(vbn) from=$&tstart to=$&tstop
meas tran vbnmin min v(vbn) from=$&tstart to=$&tstop
meas tran vbnr1 find v(vbn) at=$&tr1
meas tran vbnr2 find v(vbn) at=$&tr2
let vbn_kick_mv = 1000*max(vbnmax - vbnq, vbnq - vbnmin)
let vbn_100ns_mv = 1000*max(abs(vbnr1 - vbnq), abs(vbnr2 - vbnq))
echo "vbn_kick_mv = $&vbn_kick_mv"
echo "vbn_100ns_mv = $&vbn_100ns_mv"

end

* OFFSET AND LAG BY BISECTION
* Short trials of 12 clocks, two a run, the second one decides. Loop state is kept in shell
* variables because every run opens a new plot. With IN held still, the start level at which the
* decision flips is the offset. With IN on a ramp it gives the time at which IN crossed the
* offset, and the lag is how long before the strobe that was, in clocks. Rising and falling ramps
* are found apart, because the stages slew on their sinks in one direction and on their pfets in
* the other.
alterparam P=12
alterparam ntrial=2
set pass = 0
foreach slope 0 179.2n -179.2n
  alterparam iramp = $slope
  set lo = -4m
  set hi = 4m
  repeat 13
    let mid = ($lo + $hi)/2
    set midv = $&mid
    alterparam od1 = $midv
    alterparam od2 = $midv
    reset
    tran 1n 6u 0 5n
    meas tran dsample find v(dout) at=5.875u
    let up = dsample gt 0.8
    let newhi = up*$midv + (1 - up)*$hi
    let newlo = (1 - up)*$midv + up*$lo
    set hi = $&newhi
    set lo = $&newlo
  end
  let start_v = ($lo + $hi)/2
  if $pass = 0
    set offset = $&start_v
  else
    let lag = 1 - abs($offset - start_v)/1.4m
    if $pass = 1
      set lag_rise = $&lag
    else
      set lag_fall = $&lag
    end
  end
  let pass_next = $pass + 1
  set pass = $&pass_next
end
let offset_mv = 1000*$offset
let offset_found = abs(offset_mv) lt 3.9
echo "offset_found = $&offset_found"
echo "offset_mv = $&offset_mv"
let lag_rise_clocks = $lag_rise
let lag_fall_clocks = $lag_fall
let lag_clocks = lag_rise_clocks
if lag_fall_clocks > lag_clocks
  let lag_clocks = lag_fall_clocks
end
echo "lag_rise_clocks = $&lag_rise_clocks"
echo "lag_fall_clocks = $&lag_fall_clocks"
echo "lag_clocks = $&lag_clocks"

* RAMP CASES
* IN starts 0.9 mV below the trip point when AZ falls and ends 0.5 mV above it at the strobe, so a
* comparator that follows IN keeps the bit, and the mirror image must drop it. The ramp is placed
* about the offset found above, so that these cases test the lag alone.
let start_v = $offset - 0.9m
set start = $&start_v
alterparam iramp = 179.2n
alterparam od1 = $start
alterparam od2 = $start
reset
tran 1n 6u 0 5n
meas tran drise find v(dout) at=5.875u
let rise_error = drise lt 0.8
set rise_error = $&rise_error
let start_v = $offset + 0.9m
set start = $&start_v
alterparam iramp = -179.2n
alterparam od1 = $start
alterparam od2 = $start
reset
tran 1n 6u 0 5n
meas tran dfall find v(dout) at=5.875u
let ramp_errors = $rise_error + (dfall gt 0.8)
echo "ramp_errors = $&ramp_errors"

alterparam iramp = 0

if full > 0.5

* HOLD AT 85 C
* Drift of the first stage's held input over 500 ns, from the leakage of its open switch with the
* stage output at either rail, on 1 pF of coupling capacitance and the bottom-plate estimate.
alterparam P=263
alterparam ntrial=1
reset
option temp=85
alter vlkhold dc = $hlevel
alter vlkout dc = 0
op
let ileak = abs(i(vlkhold))
set ileak0 = $&ileak
alter vlkout dc = $vtop
op
let ileak = abs(i(vlkhold))
let hold_drift_mv = 1000*max($ileak0, ileak)*500n/1.033p
let hold_leak_pa = 1e12*max($ileak0, ileak)
echo "hold_leak_pa = $&hold_leak_pa"
echo "hold_drift_mv = $&hold_drift_mv"

end
.endc
.end
