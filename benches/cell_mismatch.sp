* stilmon_cell up and down currents at mid trim and the best trim code, one mismatch sample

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

* TRIM CODE
* Mid code (8) until 20 us, then code c from 20 + 4c to 24 + 4c us with DN
* held, for the trim search.
Vt0 trim0 0 pwl(0 0 20u 0 20.001u 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0 32u 0 32.001u {vdd} 36u {vdd} 36.001u 0 40u 0 40.001u {vdd} 44u {vdd} 44.001u 0 48u 0 48.001u {vdd} 52u {vdd} 52.001u 0 56u 0 56.001u {vdd} 60u {vdd} 60.001u 0 64u 0 64.001u {vdd} 68u {vdd} 68.001u 0 72u 0 72.001u {vdd} 76u {vdd} 76.001u 0 80u 0 80.001u {vdd})
Vt1 trim1 0 pwl(0 0 28u 0 28.001u {vdd} 36u {vdd} 36.001u 0 44u 0 44.001u {vdd} 52u {vdd} 52.001u 0 60u 0 60.001u {vdd} 68u {vdd} 68.001u 0 76u 0 76.001u {vdd})
Vt2 trim2 0 pwl(0 0 36u 0 36.001u {vdd} 52u {vdd} 52.001u 0 68u 0 68.001u {vdd})
Vt3 trim3 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 52u 0 52.001u {vdd})

* CELL WITH OUT HELD AT MID-RAIL
Xcell vdda 0 vbp vbpc vbnc up dn trim0 trim1 trim2 trim3 out stilmon_cell
Vout out 0 {vdd/2}

.control
set num_threads=1
save i(vout)
tran 10n 84u
meas tran iout_up avg i(vout) from=6u to=10u
meas tran iout_dn avg i(vout) from=16u to=20u
let iup_na = 1e9*iout_up
let idn_na = -1e9*iout_dn
let iup_minus_idn_na = iup_na - idn_na
echo "iup_na = $&iup_na"
echo "idn_na = $&idn_na"
echo "iup_minus_idn_na = $&iup_minus_idn_na"

* TRIM SEARCH
* The best code leaves the smallest Iup - Idn. Half of Iup - Idn is the
* input offset, so one LSB of it (1.5625 nA of input) is 3.125 nA.
let best_code = 8
let trimmed = iup_minus_idn_na
let c = 0
while c < 16
  let t1 = 20e-6 + 4e-6*c + 2.5e-6
  let t2 = 20e-6 + 4e-6*c + 3.99e-6
  let itmp = 0
  meas tran itmp avg i(vout) from=$&t1 to=$&t2
  let offset = iup_na + 1e9*itmp
  if abs(offset) < abs(trimmed)
    let trimmed = offset
    let best_code = c
  end
  let c = c + 1
end
let offset_lsb = iup_minus_idn_na/3.125
let trimmed_iup_minus_idn_na = trimmed
let trimmed_offset_lsb = trimmed/3.125
echo "offset_lsb = $&offset_lsb"
echo "best_trim_code = $&best_code"
echo "trimmed_iup_minus_idn_na = $&trimmed_iup_minus_idn_na"
echo "trimmed_offset_lsb = $&trimmed_offset_lsb"
.endc
.end
