* Stilmon conversion on transistors
.include $ROOT/spice/stilmon.spice
.model sequencer d_cosim simulation="$ROOT/build/cosim/stilmon_cosim.so"

* SUPPLIES
* Runs outside CI put a sine of ripple volts peak on VDDA from the release.
.param ripple=0 ripple_hz=10k
Vdda vdda_source 0 pwl(0 0 10u {vdd})
Vripple vdda vdda_source sin(0 {ripple} {ripple_hz} {release})
Vlogic vlogic 0 pwl(0 0 10u {vlogic})
Vsense sense_mid 0 pwl(0 0 10u {vdd/2})

* REFERENCE AND SENSOR
Iref iref 0 200n
Rref iref 0 100G
* The reference is a transistor output that cannot pull its pin below VSSA,
* unlike an ideal source, which drives VBP many volts negative while VDDA ramps.
Dref 0 iref reference_compliance
.model reference_compliance d(is=1e-15)
* POWER-UP AND RESET HOLD
* The sequencer is held in reset after the supply ramp, with RST open and
* both cell currents dumped, so the sensor alone moves INT. It starts near
* VSSA and reaches VDDA within 1.1 vdd 32 pF / Iin for a positive input, so the
* reset is held that long (at least 40 us after the ramp, at most 800 us) and
* the first conversion starts from a rail, as it does on the chip. The input
* is iin_before until step_after conversions after the release, then iin.
.param conversions=2
.param iin_before={iin}
.param step_after=0
.param hold={min(800u, max(40u, iin_before > 0 ? 1.1*vdd*32p/iin_before : 0))}
.param release={250n*ceil((10u + hold)/250n)}
.param step={release + step_after*526u}
.csparam conversions={conversions}
.csparam release={release}
Isensor sense_mid int pwl(0 {iin_before} {step} {iin_before} {step + 1n} {iin})
Rsensor int sense_mid 100Meg
Csensor int sense_mid 2p

* CLOCK, RESET AND TRIM
* The clock drives only the co-simulated sequencer, so it enters the bridge
* directly. A receiver cell here switched on both edges of every clock and
* drove nothing analog. The sequencer uses the rising edge alone, so the
* clock falls slowly over the rest of the period: each corner of a pulse is
* a breakpoint at which ngspice cuts the time step, and a sharp falling edge
* cost a cascade of short steps in every clock.
Vclk clock_in 0 pulse(0 {vlogic} 0 1n 247n 2n 250n)
Vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vlogic})
Rreset reset_source reset_pin 1k
Xreset_receiver reset_pin 0 0 vlogic vlogic reset_in sky130_fd_sc_hd__buf_2
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 vdda 1k

* SEQUENCER
adigital_in [dout reset_in clock_in] [d_dout d_reset_n d_clock] to_digital
.model to_digital adc_bridge in_low=0.5 in_high=0.9 rise_delay=100p fall_delay=100p
asequencer [d_dout d_reset_n d_clock]
+ [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_dn d_up d_latch d_az d_cmp_en d_buf_en d_rst] sequencer
adigital_out [d_rst d_buf_en d_cmp_en d_az d_latch d_up d_dn]
+ [rst_logic buf_en_logic cmp_en_logic az_logic latch_logic up_logic dn_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high={vlogic} t_rise=200p t_fall=200p
adigital_code [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [valid code7 code6 code5 code4 code3 code2 code1 code0] to_analog

* CONTROL DRIVERS
Xrst_driver rst_logic 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
Xbuf_en_driver buf_en_logic 0 0 vlogic vlogic buf_en sky130_fd_sc_hd__buf_2
Xcmp_en_driver cmp_en_logic 0 0 vlogic vlogic cmp_en sky130_fd_sc_hd__buf_2
Xaz_driver az_logic 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
Xlatch_driver latch_logic 0 0 vlogic vlogic latch sky130_fd_sc_hd__buf_2
Xup_driver up_logic 0 0 vlogic vlogic up sky130_fd_sc_hd__buf_2
Xdn_driver dn_logic 0 0 vlogic vlogic dn sky130_fd_sc_hd__buf_2

* CONVERTER
Xdut vdda 0 iref int vrst rst buf_en cmp_en az latch up dn trim0 trim1 trim2 trim3 dout stilmon

.control
set num_threads=1
* ngspice drops trtol from 7 to 1 once XSPICE devices are present, which more
* than doubles the run time. The bridges and the sequencer have no charge
* to truncate, so the analog default is put back. A relative tolerance of
* 0.2 % moves a residue by a few tenths of a millivolt (0.1 LSB). Floors of
* 100 pA and 10 uV move it by less than 0.15 mV and save most at ff_hot,
* and KLU gives the same time points as Sparse in less time.
set xtrtol=7
option reltol=2e-3 abstol=1e-10 vntol=1e-5
option klu
save vdda vdda#branch valid code0 code1 code2 code3 code4 code5 code6 code7 rst vrst int
* Between the clock edges INT only integrates, so the step may grow to half a
* clock; the truncation error control still sets it on every edge.
* 526 us a conversion after the release and 2 us to read the last code
let tstop = release + 2u + conversions*526u
tran 25n $&tstop 0 125n
let idda = -vdda#branch
set wr_singlescale
set wr_vecnames
wrdata conversion.dat vdda idda valid code0 code1 code2 code3 code4 code5 code6 code7 rst vrst int
.endc
.end
