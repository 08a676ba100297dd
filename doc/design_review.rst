Design review findings
======================

The architecture plan was reviewed before design work by reviewers who had only
the specification, the locked limits and the plan. They worked concrete cases
by hand and ran no simulation. Every finding of that review was checked and
fixed in the plan before the blocks were designed, and no limit was eased. A
second reading of the plan raised two more cases (R2-1 and R2-2), handled the
same way. The third revision (R3-1 to R3-4) followed a reading of the first
circuit's netlists and of a conversion waveform at +90 nA and tt. R3-5 came
from the comparator's lag measurement and R3-6 from the first conversions on
the drawn core. R3-6 is reduced but still above its plan budget. The
real-number model, its characterisation and benches, the logic bench and
the flow script were read once they were built, by reviewers who had the
requirements, the plan and those files (R4-1 to R4-5), with short Icarus,
ngspice and OpenROAD runs on copies. R4-2 was closed by the cell's cure
in revision D (R5-5), and R4-3 is corrected by R5-1. The landed design
was then read by one reviewer with the specification, the plan and the
project, who ran the extracted cell with real DDPM windows and the model on
copies (R5-1 to R5-5). The plan's revision D was read by a second reviewer
by hand (R5-6 to R5-10), and R5-11 came from conversions with supply
ripple. R5-6, R5-7, R5-10 and R5-11 belong to later revisions (the drawn
integrator and macro, and four channels) and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With a floor quantiser the code at +180 nA and tt fell to 241 against an
       ideal 243.2, and the steering allowance counted pulses although code 128
       gives 255 swaps a window.
     - serious
     - Window clock 0 is idle, which centres the quantiser at
       round(128 + 128·Iin/IFS). Steering charge is held to 0.15 fC a swap.
     - The logic bench (row ``logic_bench``) counts n − 1 sink and 256 − n up
       clocks in every trial and checks codes at twenty inputs on the model.
       Rows ``code_typical``
       and ``code_corners``. The block bench ``cell_steering``, run while
       designing, gave at most 0.06 fC a swap.
   * - DR-2
     - A 1 GΩ bench resistor beside IREF moved full scale by 0.35% to 0.5%.
     - serious
     - 100 GΩ in parallel, within 0.01 nA of 200 nA.
     - Every bench that feeds IREF (``conversion``, ``cell_mismatch``,
       ``bias_dc``).
   * - DR-3
     - AZ opening and comparator power-down shared one clock edge, storing
       about 2.4 mV in every trial.
     - serious
     - CMP_EN stays high from before AZ rises until after the strobe.
     - The logic bench checks that AZ falls before LATCH with CMP_EN high
       throughout. Row ``wakeup``.
   * - DR-4
     - VALID rose only when the code changed, so a DC input gave one VALID or
       none.
     - serious
     - VALID rises at the end of every conversion.
     - The logic bench checks one VALID per 2104 clocks, also with constant
       decisions (row ``logic_bench``).
   * - DR-5
     - A comparator reference held on a small floating node leaked about
       23 mV over one window at 85 °C.
     - serious
     - INT is reset to VRST, and the comparator auto-zeros at the end of the
       window with its plate on VRST. Only the 30 pF holds the reference
       across the window.
     - Row ``code_corners`` at ff_hot; hold-leakage figure of the
       ``comp_decision`` bench.
   * - DR-6
     - A reset level from a shorted inverter sat 90 to 180 mV off VDD/2 and the
       sensor's 100 MΩ turned that into up to −1.15 LSB.
     - serious
     - VMID is VDDA/2 from a symmetric stack, copied to VRST by a buffer that is
       powered for 11 of 263 clocks, has under 5 kΩ of output resistance and
       settles INT to 0.3 mV in 1000 ns.
     - Rows ``wakeup``, ``stability`` and ``code_corners``; the conversion
       bench prints ``reset_level_mv``.
   * - DR-7
     - The runs outside CI left out ff, 85 °C, 1.62 V, which has the most
       leakage with the least headroom.
     - serious
     - The runs outside CI are ff 85 °C 1.62 V, ss 0 °C 1.98 V, ss 85 °C 1.62 V,
       ff 0 °C 1.98 V, and tt with the MIM at each corner.
     - Each block's shortest bench and the whole conversion (−180, 0 and
       +180 nA) were run once at the four crossings on the extracted core, and
       the wake-up and a conversion at 0 nA at tt with the MIM high and low,
       as recorded in the note on the corner crossings (commit 0e2eaec). The
       comparator's falling ramp case failed at ss, 85 °C and 1.62 V in the
       first pass and was mended with a wider first stage. Row
       ``comp_ramp_errors_temperature`` holds that case and ff at 0 °C and
       1.98 V in CI. The steering bench was not run at the crossings.
   * - DR-8
     - 20 µm² matched devices gave mean plus 3σ of 13.2 to 13.9 nA for
       Iup − Idn against 12.5 nA.
     - serious
     - Mirrors near gm/Id = 15 V⁻¹ with about 300 µm² per matched PMOS and
       100 µm² per matched NMOS.
     - Row ``updown_mismatch`` (30 fixed-seed samples).
   * - R2-1
     - The reset buffer also drives VRST with RST low (clocks 256 to 260), where
       its only load is the comparator's plate. A buffer compensated by its
       32 pF load can ring there while the comparator samples VRST.
     - serious
     - The reset buffer carries a 4.8 pF reservoir on VRST and drops its bias
       when RST is low, so the loop is compensated in both states. The
       stability bench opens the loop in each state, and the wake-up bench
       settles VRST with the real comparator in auto-zero as its load.
     - Row ``stability`` (items ``pm_reset_deg`` and ``pm_autozero_deg``) and
       row ``wakeup`` (items ``vrst_autozero_step_*``).
   * - R2-2
     - Every row runs at trim code 8, so a trim with two bits swapped passes
       every row while the user's trim setting does the wrong thing.
     - serious
     - The ``cell_trim`` bench sweeps all 16 codes, and four rows of the
       project's configuration hold the smallest and largest step to 0.5 % and
       1.5 % and the span to −7 % and +7 % at every corner. A swapped pair of
       bits gives steps of −3 % and +4 %. The rows move to the extracted cell
       when it is drawn.
     - Rows ``trim_step_min``, ``trim_step_max``, ``trim_span_low`` and
       ``trim_span_high``. The datasheet's offset at the best trim code is not
       yet covered, because the datasheet is not written.
   * - R3-1
     - The last window clock was always an up clock, in the clock in which the
       comparator decides, so INT rose by 1.56 mV during the decision. At
       +90 nA and tt the comparator settled 50 ns after LATCH rose in trial 7,
       the bit was dropped and the code was 185 (ideal 185.6).
     - serious
     - Window clock 255 is idle and clocks 0 to 254 steer with
       n − 1 > bitrev8(k), so the counts stay n − 1 and 256 − n and no
       feedback current moves INT while the comparator decides.
     - The logic bench checks that UP and DN are low from the AZ fall until
       LATCH. Rows ``code_typical`` and ``code_corners``. The
       codes before and after are in the note on the idle clock.
   * - R3-2
     - The input still integrates in the idle clock (1.41 mV at +180 nA), so
       a comparator that lags by λ clocks reads a gain error of
       0.5·λ·|Iin|/IFS LSB, and the decision bench held its input still.
     - serious
     - The decision bench has a ramp case about the measured offset (−0.9 mV
       at the AZ fall rising to +0.5 mV at the strobe must give 1, and its
       mirror image 0) and finds the lag by bisection. The plan budgets
       λ ≤ 0.5 clock.
     - Project rows ``comp_lag`` and ``comp_ramp_errors`` at every corner, on
       the extracted comparator.
   * - R3-3
     - The planted logic fault edited the line that gated window clock 0,
       which the fix of R3-1 removes. Gating clock 255 on ``dn`` instead
       changes nothing, because ``dn`` is already low there.
     - serious
     - The fault gates ``up``, so that clock 255 becomes an up clock. Trial
       code 128 then gets 129 up clocks, and ratio 0.0035 gives code 129
       instead of 128.
     - Fault ``idle_clock_up``, caught by the logic bench (row
       ``logic_bench``).
   * - R3-4
     - The sequencer test counted clocks and read codes from an ideal
       integrator with no lag, so both steering schemes passed it.
     - serious
     - The test checks that UP and DN are low from the AZ fall until LATCH and
       that one of them is high in the first window clock, and its ideal
       integrator has a lag. With λ = 0.6 and ratio 0.004 (ideal 128.512) the
       new scheme gives 129 and the old one 128.
     - The sequencer testbench of that revision, which the old RTL failed.
       The logic bench keeps its checks and the lag case, with the lag in
       the model.
   * - R3-5
     - With stage sinks of 8, 4 and 3 µm the comparator's lag was 0.57 clock at
       ff_hot on the schematic, because the second stage railed at the AZ fall
       and slewed back on 0.4 µA.
     - serious
     - The stage sinks are 16, 32 and 12 µm, which gave 0.27 to 0.28 clock
       at the three corners on the schematic for about 0.2 µW more average
       power. After extraction the falling ramp at ss_cold lagged 0.367 clock,
       past the 0.357 clock at which the ramp case flips, and XS3 went to
       24 µm.
     - Rows ``comp_lag`` (the larger of the rising and falling lags) and
       ``comp_ramp_errors``. The notes on the comparator lag.
   * - R3-6
     - On the extracted cell the switch gate lines coupled about 1 fF into the
       mirror and sink nodes above the switches, which moved −1.15 fC a swap
       into OUT and put the code at 0 nA and tt 3 LSB low.
     - serious
     - A VSSA line screens the sink node's track from the gate runs, and the
       gate links keep more distance from the switch sources. The steering
       bench gives −0.34 fC a swap on the final layout, still above the plan's
       0.15 fC, and the code at 0 nA came to 127.
     - Rows ``code_typical`` and ``code_corners`` on the extracted cell. The
       note on the cell steering charge after extraction.
   * - R3-7
     - At the corner crossing ss, 85 °C, 1.62 V the extracted comparator's
       falling lag was 0.368 clock, and the falling ramp case was decided
       wrongly. The locked corners pair ss with cold, so no CI row saw it.
     - serious
     - The first stage's sink is 24 µm instead of 16 µm. The falling lag there
       is 0.329 clock, and the offset stays within −0.25 to −0.02 mV at the
       three corners at 0 °C, nominal and 85 °C.
     - Row ``comp_ramp_errors_temperature`` (each corner at 0 °C and 85 °C).
       The notes on the comparator's falling lag at ss, 85 °C and 1.62 V and
       on the corner crossings.
   * - R4-1
     - The logic bench checked counts, the idle clock, VALID and the codes,
       but not the control table clock by clock. Sequencers with BUF_EN only
       in the auto-zero clocks (INT never reset), with BUF_EN and CMP_EN
       tied high, with CODE loaded at every trial end, or with a one-clock
       auto-zero all gave ``failures = 0``.
     - serious
     - The bench compares RST, BUF_EN, CMP_EN, AZ, LATCH, UP and DN with the
       control table and the DDPM pattern in every clock, and checks that
       CODE changes only with VALID. Each of those four sequencers now fails
       it.
     - Row ``logic_bench``. Faults ``idle_clock_up`` and
       ``code_before_valid``.
   * - R4-2
     - The model characterises −0.45 fC a swap at tt and −0.55 fC at
       ff_hot on the extracted cell, against the plan's 0.15 fC. With 254
       swaps a window this is about −1.1 LSB at mid-scale, so the codes bow
       around mid-scale, the second harmonic of the model's sine is −48 dBc,
       and the model SNDR at tt is 45.2 dB against 48.3 dB with no swap
       charge.
     - serious
     - No fix in this revision. The model carries the measured charge at
       each corner, so the bow shows in its SNDR and in its agreement with
       the transistors. The cell's switch charge stays open in the note on
       the cell steering charge after extraction.
     - Rows ``model_sndr`` (every corner) and ``model_sndr_stretch``
       (missed), rows ``code_typical`` and ``model_agreement``.
   * - R4-3
     - The charge a swap depends on the DDPM pattern, because the cell's
       currents do not settle within one clock after a swap. Runs of the
       cell at tt with real DDPM segments gave −1.20 fC a swap at trial code
       16 and −1.39 fC at 240, against −0.45 fC at 128, which the model's
       alternating pattern measures. Near the ends of the scale the model
       therefore misses about 0.2 LSB of window charge. Correction after
       R5-1: the figures at 16 and 240 are wrong, and real DDPM windows from
       idle on the extracted cell at tt carry −8.1 fC over 29 swaps at code
       16 and −9.5 fC over 32 swaps at 240, about −0.28 and −0.30 fC a swap
       (window bench inside ``signoff sim`` of model_sine at tt on the tree
       after commit 1776aca, extracted).
     - minor
     - No fix. The model is exact at mid-scale, and the agreement at
       ±180 nA bounds the error near the ends.
     - Row ``model_agreement`` at −180 and +180 nA.
   * - R4-4
     - With the clock constraint on a misspelt port the flow's timing
       report found no clocked path, gave a hold slack of 1e39 and the
       setup slack of the reset path alone, and both slack rows passed.
     - minor
     - The report fails unless every register is clocked by ``clk`` and
       both slacks lie within one clock period.
     - ``flow/report.tcl``. A report run on the routed sequencer with the
       clock on ``clk_typo`` exited with 1.
   * - R4-5
     - 4096 conversions of the model took 313 s of one CPU in Icarus,
       against the plan's 2 minutes, because Icarus ran the sequencer's
       always_comb blocks and the loop of its bit reversal in every clock.
     - minor
     - The sequencer's next-state and decode logic are continuous
       assignments. Yosys proves the new RTL equivalent to the old, and the
       same sine gives the same 4096 codes in 116 s.
     - Row ``model_sndr`` (the model_sine run time is in its log). The note
       on the model run time.
   * - R5-1
     - The model took −0.449 fC at every swap from alternating steering at
       tt. Real DDPM windows from idle on the extracted cell carried less
       (−86.5 fC at trial code 128 against the model's −113.6 fC, −8.1 fC
       at 16 against −13.0 fC), and the charge grew faster than the swap
       count.
     - serious
     - The characterisation runs the window bench (``cell_windows``) at
       trial codes 16, 64, 128, 192 and 240 and fits q1·s + q2·s² to the
       window charges. The model adds q1 + q2·(2k − 1) at the k-th swap of
       each window. R4-3 is corrected.
     - Row ``model_sndr``. The pytest cases of the fit (a recorded set of
       window charges, a known answer, garbled and missing input) and of
       the model's window charge. The note on the model swap charge.
   * - R5-2
     - Full scale is Iup and Idn against IREF, and the trim corrects only
       their difference. Over 30 samples σ of (Iup + Idn)/2 was 0.74 %,
       2.6 LSB at ±180 nA at 3σ, and no row read it.
     - serious
     - The command bench ``model_mismatch`` measures each sample's
       extracted bias and cell at mid trim and at its best trim code and
       runs the model at −180, 0 and +180 nA with those currents. The
       present devices hold mean ± 3σ of the code error within ±4 LSB at
       every corner, so no device grew.
     - Rows ``mismatch_code_minus180``, ``mismatch_code_zero`` and
       ``mismatch_code_plus180`` (30 samples, every corner). The note on
       the code error over mismatch, the datasheet's gain over mismatch.
   * - R5-3
     - The conversion bench held INT at mid-rail through an ideal switch
       until the reset was released, so the first reset from a rail was
       never simulated, and the rows read only the first conversion (+90 nA
       at tt gave 185 first and 186 second).
     - serious
     - The switch is gone. The reset is held until INT has reached its
       rail, the bench runs two conversions, and the code rows read the
       worse of the first and the second. ``model_match`` compares the
       second. The first conversion reads right, so VALID rises for it.
     - Rows ``code_typical``, ``code_corners`` and ``model_agreement``. The
       case ±180 nA at ss_cold with INT at the opposite rail (244 and 13 in
       both conversions). The note on the power-up state.
   * - R5-4
     - The datasheet left the long spectrum's lower SNDR untraced, gave the
       logic power as 11.6 and 11.9 µW, and no bench printed
       ``total_power_uw``, so ``total_power_stretch`` read "not measured".
     - minor
     - The datasheet states the input-rate limit (no sample-and-hold, so
       about 1.5 µA/s for half an LSB a conversion) and gives one figure
       for each quantity with its run. The conversion bench at tt and 0 nA
       runs the sequencer's flow and prints the analog power of its own run
       plus the routed sequencer's OpenSTA power.
     - Row ``total_power_stretch``.
   * - R5-5
     - The cell's window charge was −86.5 fC at trial code 128 at tt
       (−105.4 fC at ff_hot), so trial 0 at 0 nA read −1.15 mV at the
       strobe against +1.56 mV ideal and the code at 0 nA was 127. Two
       mechanisms of about equal size: switch gate lines coupling into the
       mirror drains, with the two gates of a source switching apart, and
       dump cascodes ending on a rail, so the mirror drain moved by 1.5 to
       5 mV at every swap.
     - serious
     - Each pin drives an inverter for one switch gate and an always-on
       transmission gate for the other, so both gates of a source cross
       mid-rail together. The gate lines run away from au and an, and each
       dump cascode ends on a diode near mid-rail. The window charge is at
       most 11.1 fC at tt, 3.9 fC at ss_cold and 24.0 fC at ff_hot.
       Open: three couplings to au and an stay above 0.1 fF (0.142 fF from
       the sink dump node, 0.172 fF from the dump cascode sources inside
       their switch pairs), and the currents one clock after a swap are
       0.27 to 0.43 % off their static values against the plan's 0.1 %.
     - Row ``swap_charge`` (every corner). Rows ``code_typical`` and
       ``code_corners`` (128 at 0 nA). The notes on the swap charge and on
       the current after a swap.
   * - R5-8
     - A keep-alive current in the idle output cascodes flows in every
       window clock while the trim scales only the sink's clocks, so its
       up/sink mismatch would be a gain error of about 0.9·ΔIka LSB per nA.
     - serious
     - No keep-alive is used. The cure puts no DC current on OUT; the dump
       diodes carry only the dumped currents.
     - Rows ``updown_mismatch`` and ``trimmed_offset``, ``analog_power``.
   * - R5-9
     - Gating only the 16 SAR and code flip-flops would leave about 7.5 to
       8 µW, above the 6 µW budget, because a clock gate loads the tree
       like two flip-flops.
     - serious
     - Three kit clock gates (sky130_fd_sc_hd__dlclkp) clock the trial
       controls and VALID, the trial counter and SAR, and the code, so only
       the window count, UP and DN see every edge. The stock clock tree
       treated the gates as macros and balanced them with delay buffers
       (7.04 µW), so the tree is built without insertion delay. The
       routed sequencer draws 5.04 µW.
     - Rows ``logic_flow`` (slack, violations) and
       ``total_power_stretch``. Fault ``control_gate_late`` with the
       existing logic faults. The note on the clock gating.
   * - R5-10
     - A coupling limit of 0.05 fF from every control line to INT rested on
       a wrong mechanism. A line at the same level when RST opens and at
       the strobe returns what it coupled onto INT, so only the lines whose
       level differs between those moments count.
     - serious
     - The integrator is drawn with INT kept out of its channel of metal 3
       tracks. The reset bench prints the net step on INT from the release
       to the strobe on the drawn block: −0.11, −0.12 and +0.00 mV at tt,
       ss_cold and ff_hot.
     - Row ``int_step`` of ``signoff/stilmon_integ.toml`` (every corner).
       The note on the integrator layout.
   * - R5-11
     - VRST was driven from VMID (VDDA/2) both in the reset and for the
       auto-zero, so a change of VDDA between the two shifted the threshold
       against INT's reset level by half of it (6.25 mV of change is one
       LSB). Conversions at tt with 10 mV peak of VDDA ripple between 7 and
       300 kHz moved by −2 to +3 LSB.
     - serious
     - The reset buffer follows a VMID sample taken on 1 pF while RST is
       high, so both levels come from one sample on VSSA. A 20 mV VDDA step
       between reset and auto-zero now shifts the threshold by 0.09 to
       0.16 mV (9.5 to 9.9 mV before). The sample settles over the first
       conversion after reset, which raises no VALID. Open: with 10 mV of
       ripple from 30 kHz up the code still moves by up to 2 LSB, because
       the comparator's first stage follows VDDA between the auto-zero and
       the strobe.
     - Row ``supply_threshold`` (every corner). The ripple runs of
       ``make ripple``, the note on supply rejection and the row
       ``supply_ripple`` in ``signoff/pending``. The note on the power-up
       state.
   * - R6-1
     - On the extracted macro the buffer's auto-zero loop had 56.0° at ff,
       0 °C, 1.98 V. CI opened schematic copies.
     - serious
     - Compact buffer cell of its own, shorter shunts, 5.3 pF reservoir and
       more boost, 62.9° at worst.
     - Rows ``stability``, ``stability_supply_temperature``.
