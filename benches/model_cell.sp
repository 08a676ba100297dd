* stilmon_cell currents and swap charge for the model

* SUPPLY AND REFERENCE
Vdda vdda 0 {vdd}
Iref iref 0 200n
Rref iref 0 100G
Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* STEERING
* UP static for 0-4 us, DN static for 4-8 us, then 64 clocks alternating
* from 8 us, each phase 250 ns. The window opens and closes while its own
* phase is low, so no partial pulse reaches the cell.
Vsq sq 0 pulse(0 1 8u 1n 1n 249n 500n)
Vust ust 0 pwl(0 1 4.002u 1 4.003u 0)
Vdst dst 0 pwl(0 0 4.002u 0 4.003u 1 8.002u 1 8.003u 0)
Vwu wu 0 pwl(0 0 7.9u 0 7.901u 1 23.85u 1 23.851u 0)
Vwd wd 0 pwl(0 0 8.1u 0 8.101u 1 24.1u 1 24.101u 0)
Bup upsrc 0 v = {vdd}*min(1, v(ust) + v(wu)*v(sq))
Bdn dnsrc 0 v = {vdd}*min(1, v(dst) + v(wd)*(1 - v(sq)))
Rup upsrc upa 1k
Rdn dnsrc dna 1k
Xbup upa 0 0 vdda vdda up sky130_fd_sc_hd__buf_1
Xbdn dna 0 0 vdda vdda dn sky130_fd_sc_hd__buf_1

* MID TRIM CODE
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* CELL WITH OUT HELD AT MID-RAIL
Xcell vdda 0 vbp vbpc vbnc up dn trim0 trim1 trim2 trim3 out stilmon_cell
Vout out 0 {vdd/2}

* The swap charge is a few hundred ppm of the charge in the window, so the
* tolerance is tighter than the default.
.options reltol=1e-4

.control
set num_threads=1
save i(vout)
tran 1n 25u

meas tran iup avg i(vout) from=2u to=4u
meas tran idn avg i(vout) from=6u to=8u
let iup_na = 1e9*iup
let idn_na = -1e9*idn
echo "iup_na = $&iup_na"
echo "idn_na = $&idn_na"

* SWAP CHARGE
* 31.5 up and 31.5 down clocks from 7.75 us, 63 swaps between them
meas tran q_alt integ i(vout) from=7.75u to=23.75u
let q_static = 32*250n*(iup + idn)
let swap_charge_fc = 1e15*(q_alt - q_static)/63
echo "swap_charge_fc = $&swap_charge_fc"
.endc
.end
