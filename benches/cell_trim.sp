* stilmon_cell sink current over the sixteen trim codes

* SUPPLY AND REFERENCE
Vdda vdda 0 {vdd}
Iref iref 0 200n
Rref iref 0 100G
Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* STEERING INPUTS
* The sink is on OUT for the code sweep, then the up source for one step.
Vup upsrc 0 pwl(0 0 80u 0 80.001u {vdd})
Vdn dnsrc 0 pwl(0 {vdd} 80u {vdd} 80.001u 0)
Rup upsrc upa 1k
Rdn dnsrc dna 1k
Xbup upa 0 0 vdda vdda up sky130_fd_sc_hd__buf_1
Xbdn dna 0 0 vdda vdda dn sky130_fd_sc_hd__buf_1

* TRIM CODE
* Code c is applied from 5c to 5c + 5 us.
Vt0 trim0 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
Vt1 trim1 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
Vt2 trim2 0 pulse(0 {vdd} 20u 1n 1n 19.999u 40u)
Vt3 trim3 0 pwl(0 0 40u 0 40.001u {vdd} 80u {vdd} 80.001u 0)

* CELL WITH OUT HELD AT MID-RAIL
Xcell vdda 0 vbp vbpc vbnc up dn trim0 trim1 trim2 trim3 out stilmon_cell
Vout out 0 {vdd/2}

.control
set num_threads=1
save i(vout)
tran 10n 85u

meas tran iout_up avg i(vout) from=83u to=85u
let iup = iout_up
let isink = vector(16)
let c = 0
while c < 16
  let t1 = 5e-6*c + 3e-6
  let t2 = 5e-6*c + 4.99e-6
  let itmp = 0
  meas tran itmp avg i(vout) from=$&t1 to=$&t2
  let isink[c] = -itmp
  let c = c + 1
end

* PER-CODE RATIO TO THE UP CURRENT
let ratio = isink/iup
let c = 0
while c < 16
  let r = ratio[c]
  echo "sink_ratio_code$&c = $&r"
  let c = c + 1
end

* STEPS AND SPAN
let nominal = isink[8]
let steps = vector(15)
let c = 0
while c < 15
  let steps[c] = 100*(isink[c+1] - isink[c])/nominal
  let c = c + 1
end
let trim_step_min_pct = minimum(steps)
let trim_step_max_pct = maximum(steps)
let trim_span_low_pct = 100*(isink[0]/nominal - 1)
let trim_span_high_pct = 100*(isink[15]/nominal - 1)
let trim_monotonic = trim_step_min_pct gt 0
let iup_na = 1e9*iup
let isink_mid_na = 1e9*nominal
echo "iup_na = $&iup_na"
echo "isink_mid_na = $&isink_mid_na"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_span_low_pct = $&trim_span_low_pct"
echo "trim_span_high_pct = $&trim_span_high_pct"
echo "trim_monotonic = $&trim_monotonic"
.endc
.end
