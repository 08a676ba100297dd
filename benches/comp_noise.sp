stilmon_comp input-referred noise estimate

* The front end sits at its auto-zero operating point. A 1 MH inductor in each auto-zero path keeps
* the loops closed at DC and open at AC, so .noise sees the open-loop chain from REF to the second
* stage output, as during the decision. ngspice has no periodic noise analysis, so the figure is an
* estimate: the input-referred density is integrated from 100 kHz (auto-zero removes slower noise)
* to 20 MHz (about ten times the 1/(2T) bandwidth of a 250 ns decision), and the sampled kT/C of the
* coupling capacitor and of the interstage capacitor (divided by the first stage gain) are added,
* both at 85 C.

.param vmid={vdd/2}
.options sparse

* SUPPLIES
vdd vdda 0 {vdd}
vbias vbias 0 {vdd}
vmid mid 0 {vmid}
von on 0 {vdd}

* VBN STAND-IN
ibn vbias vbn 100n
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FRONT END
vsig mid sig dc 0 ac 1
rref sig ref 2k
xprn plate on ref 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprp plate 0 ref vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cp plate 0 35f
xc0 hold1 plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw1 hold1 0 3f
xs1 vdda 0 vbn 0 hold1 out1 stilmon_comp_stage
xz1 vdda 0 sw1 out1 on 0 stilmon_comp_switch
lz1 sw1 hold1 1meg
xc1 hold2 out1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
cp1 out1 0 5f
cw2 hold2 0 2f
xs2 vdda 0 vbn 0 hold2 out2 stilmon_comp_stage_wide
xz2 vdda 0 sw2 out2 on 0 stilmon_comp_switch
lz2 sw2 hold2 1meg
xs3 vdda 0 vbn vdda out2 out3 stilmon_comp_stage

.control
set num_threads=1
noise v(out2) vsig dec 50 100k 20meg
setplot noise2
let vband = inoise_total
set vbandv = $&vband
ac dec 10 10k 100k
meas ac a1 find vm(out1) at=10k
let kt = 1.380649e-23*(273.15 + 85)
let noise_uv_rms = 1e6*sqrt($vbandv^2 + kt/1.033p + kt/160f/a1^2)
let band_uv = 1e6*$vbandv
let ktc_uv = 1e6*sqrt(kt/1.033p)
echo "stage1_gain = $&a1"
echo "band_noise_uv_rms = $&band_uv"
echo "ktc_uv_rms = $&ktc_uv"
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
