* stilmon_cell steering charge, recovery from the rails and output range

.options reltol=1e-4

* SUPPLY AND REFERENCE
Vdda vdda 0 {vdd}
Iref iref 0 200n
Rref iref 0 100G
Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* SCHEDULE
* 0-10 us     UP then DN static, OUT at mid-rail (reference currents)
* 10-30 us    UP then DN static, OUT at mid-rail -120 mV and +120 mV
* 31-63 us    UP and DN alternating every clock, 128 clocks
* 64-96 us    bursts of four up clocks and four down clocks, 128 clocks
* 98-389 us   four 64 us holds of OUT near a rail with alternating steering,
*             each released to mid-rail into 8 us of a static state: 0.1 V then DN,
*             0.1 V then UP, VDDA - 0.1 V then UP, VDDA - 0.1 V then DN
* The near-VDDA hold sits 0.1 V below the supply, so it stays inside the rails
* at ss_cold. OUT is released 5 ns after the steering edge.

* CLOCK PHASES AND WINDOWS
* DN alternates on the complement of the UP phase. Each window opens and
* closes while its own phase is low, so no partial pulse reaches the cell.
* Every other breakpoint sits a few ns off the clock edges, and the bursts
* run on a time base shifted by half a clock, because two breakpoints a
* rounding error apart stall the time step. A static DN that continues a DN
* pulse starts inside the pulse.
Vsq sq 0 pulse(0 1 0 1n 1n 249n 500n)
Vbq bq 0 pulse(0 1 64.125u 1n 1n 999n 2u)
Vust ust 0 pwl(0 1 5.002u 1 5.003u 0 10.002u 0 10.003u 1 20.002u 1 20.003u 0 235.002u 0 235.003u 1 243.002u 1 243.003u 0 308.002u 0 308.003u 1 316.002u 1 316.003u 0)
Vdst dst 0 pwl(0 0 5.002u 0 5.003u 1 10.002u 1 10.003u 0 20.002u 0 20.003u 1 30.002u 1 30.003u 0 161.900u 0 161.901u 1 170.002u 1 170.003u 0 380.900u 0 380.901u 1 389.002u 1 389.003u 0)
Vwu wu 0 pwl(0 0 30.9u 0 30.901u 1 62.85u 1 62.851u 0 97.900u 0 97.901u 1 161.850u 1 161.851u 0 170.900u 0 170.901u 1 234.850u 1 234.851u 0 243.900u 0 243.901u 1 307.850u 1 307.851u 0 316.900u 0 316.901u 1 380.850u 1 380.851u 0)
Vwd wd 0 pwl(0 0 31.1u 0 31.101u 1 63.1u 1 63.101u 0 98.100u 0 98.101u 1 162.100u 1 162.101u 0 171.100u 0 171.101u 1 235.100u 1 235.101u 0 244.100u 0 244.101u 1 308.100u 1 308.101u 0 317.100u 0 317.101u 1 381.100u 1 381.101u 0)
Vwbu wbu 0 pwl(0 0 63.6u 0 63.601u 1 95.6u 1 95.601u 0)
Vwbd wbd 0 pwl(0 0 64.6u 0 64.601u 1 96.6u 1 96.601u 0)

* STEERING INPUTS
Bup upsrc 0 v = {vdd}*min(1, v(ust) + v(wu)*v(sq) + v(wbu)*v(bq))
Bdn dnsrc 0 v = {vdd}*min(1, v(dst) + v(wd)*(1 - v(sq)) + v(wbd)*(1 - v(bq)))
Rup upsrc upa 1k
Rdn dnsrc dna 1k
Xbup upa 0 0 vdda vdda up sky130_fd_sc_hd__buf_1
Xbdn dna 0 0 vdda vdda dn sky130_fd_sc_hd__buf_1

* MID TRIM CODE
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* CELL AND OUTPUT
* OUT is held by a source, the limit of a large capacitor, and its current is
* integrated for charge. The cell has its own supply source for its current.
Vddc vddc 0 {vdd}
Xcell vddc 0 vbp vbpc vbnc up dn trim0 trim1 trim2 trim3 out stilmon_cell
Vout out 0 pwl(0 {vdd/2} 10.003u {vdd/2} 10.004u {vdd/2-0.12} 15.003u {vdd/2-0.12} 15.004u {vdd/2+0.12}
+ 20.003u {vdd/2+0.12} 20.004u {vdd/2-0.12} 25.003u {vdd/2-0.12} 25.004u {vdd/2+0.12} 30.003u {vdd/2+0.12} 30.004u {vdd/2}
+ 98.003u {vdd/2} 98.004u 0.1 162.005u 0.1 162.006u {vdd/2}
+ 171.003u {vdd/2} 171.004u 0.1 235.005u 0.1 235.006u {vdd/2}
+ 244.003u {vdd/2} 244.004u {vdd-0.1} 308.005u {vdd-0.1} 308.006u {vdd/2}
+ 317.003u {vdd/2} 317.004u {vdd-0.1} 381.005u {vdd-0.1} 381.006u {vdd/2})

.control
set num_threads=1
save i(vout) i(vddc)
tran 1n 389u

* REFERENCE CURRENTS
meas tran iup0 avg i(vout) from=3u to=5u
meas tran idn0 avg i(vout) from=8u to=10u
meas tran iup_lo avg i(vout) from=13u to=15u
meas tran iup_hi avg i(vout) from=18u to=20u
meas tran idn_lo avg i(vout) from=23u to=25u
meas tran idn_hi avg i(vout) from=28u to=30u
let iup_na = 1e9*iup0
let idn_na = -1e9*idn0
echo "iup_na = $&iup_na"
echo "idn_na = $&idn_na"

* CELL SUPPLY
* Static with UP high, and averaged over the alternating clocks.
meas tran iddc_static avg i(vddc) from=3u to=5u
meas tran iddc_alt avg i(vddc) from=31u to=63u
let cell_static_supply_na = -1e9*iddc_static
let cell_supply_na = -1e9*iddc_alt
echo "cell_static_supply_na = $&cell_static_supply_na"
echo "cell_supply_na = $&cell_supply_na"

* OUTPUT RANGE
let c1 = abs(iup_lo/iup0 - 1)
let c2 = abs(iup_hi/iup0 - 1)
let c3 = abs(idn_lo/idn0 - 1)
let c4 = abs(idn_hi/idn0 - 1)
let cmax = c1
let cmax = (c2 gt cmax)*c2 + (c2 le cmax)*cmax
let cmax = (c3 gt cmax)*c3 + (c3 le cmax)*cmax
let cmax = (c4 gt cmax)*c4 + (c4 le cmax)*cmax
let iout_change_pct = 100*cmax
echo "iout_change_pct = $&iout_change_pct"

* STEERING CHARGE
* Charge delivered minus what the static currents give over the same clocks,
* per up/down swap: 127 swaps alternating, 31 in bursts.
let tclk = 250n
meas tran q_alt integ i(vout) from=30.5u to=63.5u
meas tran q_burst integ i(vout) from=63.5u to=97u
let q_expect = 64*tclk*(iup0 + idn0)
let steer_alt_fc = 1e15*(q_alt - q_expect)/127
let steer_burst_fc = 1e15*(q_burst - q_expect)/31
let steer_charge_fc = steer_alt_fc
if abs(steer_burst_fc) gt abs(steer_alt_fc)
  let steer_charge_fc = steer_burst_fc
end
echo "steer_alt_fc = $&steer_alt_fc"
echo "steer_burst_fc = $&steer_burst_fc"
echo "steer_charge_fc = $&steer_charge_fc"

* RECOVERY
* Time from release until the current stays within 0.1 % of its reference.
let edn = abs(i(vout) - idn0) - 0.001*abs(idn0)
let eup = abs(i(vout) - iup0) - 0.001*abs(iup0)
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when edn=0 fall=last from=162u to=169.9u
meas tran t2 when eup=0 fall=last from=235u to=242.9u
meas tran t3 when eup=0 fall=last from=308u to=315.9u
meas tran t4 when edn=0 fall=last from=381u to=388.9u
if (t1 lt 0) or (t2 lt 0) or (t3 lt 0) or (t4 lt 0)
  echo "recovery event not found"
  quit 1
end
let recover_low_dn_ns = 1e9*(t1 - 162u)
let recover_low_up_ns = 1e9*(t2 - 235u)
let recover_high_up_ns = 1e9*(t3 - 308u)
let recover_high_dn_ns = 1e9*(t4 - 381u)
let rmax = recover_low_dn_ns
let rmax = (recover_low_up_ns gt rmax)*recover_low_up_ns + (recover_low_up_ns le rmax)*rmax
let rmax = (recover_high_up_ns gt rmax)*recover_high_up_ns + (recover_high_up_ns le rmax)*rmax
let rmax = (recover_high_dn_ns gt rmax)*recover_high_dn_ns + (recover_high_dn_ns le rmax)*rmax
let recover_ns = rmax
echo "recover_low_dn_ns = $&recover_low_dn_ns"
echo "recover_low_up_ns = $&recover_low_up_ns"
echo "recover_high_up_ns = $&recover_high_up_ns"
echo "recover_high_dn_ns = $&recover_high_dn_ns"
echo "recover_ns = $&recover_ns"
.endc
.end
