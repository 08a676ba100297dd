* stilmon_integ capacitance at INT for the model

Vdda vdda 0 {vdd}
Iref iref 0 200n
Rref iref 0 100G
Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* Reset buffer off and reset switch open, as during the window
Xdut vdda 0 vbn vmid 0 0 int vrst stilmon_integ
Rdc int vmid 1G
Iac 0 int dc 0 ac 1

.control
set num_threads=1
ac lin 1 10k 10k
let c_int_pf = 1e12/(2*pi*10k*mag(v(int)))
echo "c_int_pf = $&c_int_pf"
.endc
.end
