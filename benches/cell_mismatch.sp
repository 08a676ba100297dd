* stilmon_cell up and down currents at mid trim, one mismatch sample

* SUPPLY AND REFERENCE
Vdda vdda 0 {vdd}
Iref iref 0 200n
Rref iref 0 100G
Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* STEERING INPUTS
* One cell carries both measurements, so up and down share its mismatch draw.
* UP is high for the first 10 us and DN for the next 10 us.
Vup upsrc 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
Vdn dnsrc 0 pwl(0 0 10.002u 0 10.003u {vdd})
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

.control
set num_threads=1
save i(vout)
tran 10n 20u
meas tran iout_up avg i(vout) from=6u to=10u
meas tran iout_dn avg i(vout) from=16u to=20u
let iup_na = 1e9*iout_up
let idn_na = -1e9*iout_dn
let iup_minus_idn_na = iup_na - idn_na
echo "iup_na = $&iup_na"
echo "idn_na = $&idn_na"
echo "iup_minus_idn_na = $&iup_minus_idn_na"
.endc
.end
