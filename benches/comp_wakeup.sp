stilmon_comp wake-up settling of each auto-zero stage

* TIMING
* A trial has P clocks. EN rises at clock P-7 together with AZ, AZ falls at P-2, LATCH rises at P-1
* and EN falls at the end of the trial.
.param clk=250n
.param P=263
.param eon={P-7}
.param vmid={vdd/2}
.param od1=0.8 od2=1m od3=0 od4=0 od5=0 od6=0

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

* DEVICE UNDER TEST
xdut vdda 0 vbn in ref en az latch dout stilmon_comp
adout [dout] [dd] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
cload dout 0 1f

* Gear integration, because trapezoidal steps ring on the fast switch edges.
.option method=gear

.control
set num_threads=1
save v(xdut.hold1) v(xdut.hold2)
tran 1n 131.5u 0 20n

* SETTLING
* The first trial starts from the operating point after power-up, the second one follows a trial
* with 0.8 V of overdrive. Each figure is the last time the stage input leaves a 0.2 mV band
* around its level just before AZ falls, counted from EN rising.
let worst = 0
let k = 0
while k lt 2
  let ton = (k*263 + 256)*250n
  let taz = (k*263 + 261)*250n - 2n
  meas tran h1f find v(xdut.hold1) at=$&taz
  meas tran h2f find v(xdut.hold2) at=$&taz
  let e1 = abs(v(xdut.hold1) - h1f)
  let e2 = abs(v(xdut.hold2) - h2f)
  meas tran t1 when e1=0.2m cross=last from=$&ton to=$&taz
  meas tran t2 when e2=0.2m cross=last from=$&ton to=$&taz
  let s1 = (t1 - ton)*1e9
  let s2 = (t2 - ton)*1e9
  echo "trial $&k stage1_settle_ns = $&s1 stage2_settle_ns = $&s2"
  let worst = max(worst, max(s1, s2))
  let k = k + 1
end
echo "settle_ns = $&worst"
.endc
.end
