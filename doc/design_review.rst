Design review findings
======================

The architecture plan was reviewed before design work by reviewers who had only
the specification, the locked limits and the plan. They worked concrete cases
by hand and ran no simulation. Every finding below was checked and fixed in the
plan before the blocks were designed, and no limit was eased. A second reading
of the plan raised two more cases (R2-1 and R2-2), handled the same way.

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
     - ``tests/test_sequencer.py`` counts n − 1 sink and 256 − n up clocks in
       every trial and checks codes at twelve inputs. Rows ``code_typical``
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
     - ``tests/test_sequencer.py`` checks that AZ falls before LATCH with
       CMP_EN high throughout. Row ``wakeup``.
   * - DR-4
     - VALID rose only when the code changed, so a DC input gave one VALID or
       none.
     - serious
     - VALID rises at the end of every conversion.
     - ``tests/test_sequencer.py`` checks one VALID per 2104 clocks, also with
       a constant decision pattern. Row ``logic_bench`` is not built yet.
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
     - Each block's shortest bench was run once at the four crossings, and the
       whole wake-up bench at tt with the MIM at each corner, as recorded in
       the note on the corner crossings. The steering bench and the whole
       conversion have not been run at the crossings yet.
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
