Stilmon loop gain of every feedback loop
* The reset buffer loop is opened at its inverting input in the reset and the
* auto-zero states. Each comparator stage loop is opened at its input gate in a
* copy of the front end in the auto-zero state. Every loop is opened with 1 MH
* in series and injected through 1 uF, which is far below the impedance of
* each opened gate from 10 Hz up. With 1 F the solver lost the auto-zero loop
* at ff, 0 C and 1.98 V.

.param rston=1 azon=0

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vlog vlog 0 {vlogic}
Iref iref 0 200n
Rref iref 0 100g
Xbias vdda 0 iref vbp vbpc vbnc vmid vbn stilmon_bias

* LOGIC LEVELS
Vben ben_src 0 {vdd}
Rben ben_src ben_a 1k
Xben ben_a 0 0 vlog vlog buf_en sky130_fd_sc_hd__buf_1
Vrst rst_src 0 {rston*vdd}
Rrst rst_src rst_a 1k
Xrst rst_a 0 0 vlog vlog rst sky130_fd_sc_hd__buf_1

* BLOCK WITH THE LOOP OPEN
* The parts of stilmon_integ are placed one by one so that VRST can be broken from the inverting input.
* The buffer is its drawn cell, reservoir included.
* The buffer takes VMID itself, which its held sample equals at DC.
Xbuffer vdda 0 vbn vmid buf_en rst inm vrst stilmon_integ_buffer
Xswitch vdda 0 rst int vrst rstd dn stilmon_integ_switch
Xarray int 0 stilmon_integ_array
Cw_int int 0 20f
Cw_vrst vrst 0 10f
Lbreak vrst inm 1meg
Cinject inm inject 1u
Vinject inject 0 dc 0 ac 1

* CLOSED-LOOP COPY
* A whole stilmon_integ on its own bias shows that the open loop sits at the closed-loop operating point.
Iref_copy iref_copy 0 200n
Rref_copy iref_copy 0 100g
Xbias_copy vdda 0 iref_copy vbp_copy vbpc_copy vbnc_copy vmid_copy vbn_copy stilmon_bias
* The copy stays in the reset state. With RST low its VMID sample has no DC
* path, and such a node spoils the AC solution of the whole deck.
Xrst_copy vlog 0 0 vlog vlog rst_copy sky130_fd_sc_hd__buf_1
Xcopy vdda 0 vbn_copy vmid_copy rst_copy buf_en int_copy vrst_copy stilmon_integ
Rsens_copy sens int_copy 100meg
Csens_copy int_copy 0 2p

* SENSOR MODEL
Vsens sens 0 {vdd/2}
Rsens sens int 100meg
Csens int 0 2p

* COMPARATOR PLATE
* The plate sits on VRST through its switch while AZ is high, and on INT otherwise.
XMaz vrst az_gate plate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin int in_gate plate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vaz az_gate 0 {azon*vdd}
Vin in_gate 0 {(1-azon)*vdd}
XCaz plate 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=15

* COMPARATOR FRONT END, AUTO-ZERO STATE
.param vmid={vdd/2}
vmid mid 0 {vmid}
von on 0 {vdd}

* COPY A, FIRST STAGE LOOP
rrefa mid refa 2k
xprna platea on refa 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprpa platea 0 refa vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cpa platea 0 35f
xc0a hold1a platea sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwa hold1a 0 3f
lbrka hold1a g1a 1meg
cinja g1a inja 1u
vinja inja 0 dc 0 ac 1
xs1a vdda 0 vbn 0 g1a out1a stilmon_comp_stage
xz1a vdda 0 hold1a out1a on 0 stilmon_comp_switch
xc1a hold2a out1a sky130_fd_pr__cap_mim_m3_1 w=9 l=9
cp1a out1a 0 5f
cw2a hold2a 0 2f
xs2a vdda 0 vbn 0 hold2a out2a stilmon_comp_stage_wide
xz2a vdda 0 hold2a out2a on 0 stilmon_comp_switch
xs3a vdda 0 vbn vdda out2a out3a stilmon_comp_stage

* COPY B, SECOND STAGE LOOP
rrefb mid refb 2k
xprnb plateb on refb 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprpb plateb 0 refb vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cpb plateb 0 35f
xc0b hold1b plateb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwb hold1b 0 3f
xs1b vdda 0 vbn 0 hold1b out1b stilmon_comp_stage
xz1b vdda 0 hold1b out1b on 0 stilmon_comp_switch
xc1b hold2b out1b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
cp1b out1b 0 5f
cw2b hold2b 0 2f
lbrkb hold2b g2b 1meg
cinjb g2b injb 1u
vinjb injb 0 dc 0 ac 1
xs2b vdda 0 vbn 0 g2b out2b stilmon_comp_stage_wide
xz2b vdda 0 hold2b out2b on 0 stilmon_comp_switch
xs3b vdda 0 vbn vdda out2b out3b stilmon_comp_stage

.control
set num_threads=1
* KLU, because Sparse loses precision beside the 1 MH breaks.
* With the integrator's parallel units merged, the first stage loop gain was ragged above 10 kHz.
option klu
save v(vrst) v(inm) v(vrst_copy) v(hold1a) v(g1a) v(hold2b) v(g2b)

* The comparator copies sit in their auto-zero state in both runs, so their
* loops are read in the first (reset) run only.
foreach autozero 0 1
  if $autozero
    alterparam rston=0
    alterparam azon=1
    reset
    set state = autozero
  else
    set state = reset
  end
  op
  * the copy is compared in the reset state alone
  if $autozero = 0
    let match = (v(vrst) - v(vrst_copy))*1000
    echo "op_match_{$state}_mv = $&match"
  end
  ac dec 40 10 10g
  let buffer_{$state} = -v(vrst)/v(inm)
  set loops = buffer_{$state}
  if $autozero = 0
    let stage1 = -v(hold1a)/v(g1a)
    let stage2 = -v(hold2b)/v(g2b)
    set loops = ( buffer_reset stage1 stage2 )
  end

  * PHASE MARGINS
  * The phase is taken continuous from 10 Hz, on the branch where the loop
  * sits near 0 degrees, and read at the first fall through 0 dB. A loop
  * without that start or that crossing, or a margin outside +-180 degrees
  * (a phase that turned more than once below the crossing), stops the run
  * with an error instead of printing a figure. So does a loop gain that
  * rises 6 dB above its value at 10 Hz, which these low-pass loops only show
  * when the solver has lost precision beside the breaks.
  foreach name $loops
    let loop = $name
    let mag_db = db(loop)
    let phase = 180/pi*cph(loop)
    let phase = phase - 360*nint(phase[0]/360)
    let low_db = mag_db[0]
    let low_deg = phase[0]
    let high_db = mag_db[length(mag_db) - 1]
    let peak_db = vecmax(mag_db)
    if (low_db le 0) | (high_db ge 0) | (abs(low_deg) gt 90)
      echo "Error: the $name loop does not fall through 0 dB from 10 Hz to 10 GHz, $&low_db dB and $&low_deg deg at 10 Hz, $&high_db dB at 10 GHz"
      quit 1
    end
    if peak_db gt low_db + 6
      echo "Error: the $name loop gain rises to $&peak_db dB from $&low_db dB at 10 Hz"
      quit 1
    end
    meas ac unity when mag_db=0 fall=1
    meas ac phase_unity find phase at=unity
    let pm = 180 + phase_unity
    if abs(pm) gt 180
      echo "Error: the $name loop phase turned more than once below its crossing, $&pm deg of margin"
      quit 1
    end
    let unity_mhz = unity/1e6
    echo "{$name}_loop_gain_db = $&low_db"
    echo "{$name}_unity_mhz = $&unity_mhz"
    echo "{$name}_phase_margin_deg = $&pm"
    echo "phase_margin_deg = $&pm"
  end
end
.endc
.end
