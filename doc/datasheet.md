# Stilmon datasheet

Stilmon is a current-input 8-bit successive-approximation converter for SKY130 at 1.8 V. It reads a bidirectional sensor current of up to ±200 nA, such as a core's leakage replica, directly into a code at 1901 S/s from a 4 MHz clock, with no transimpedance stage. The feedback is a single up/down current cell modulated by dyadic digital pulse modulation (DDPM). Both feedback currents are mirrored from a 200 nA reference, so full scale follows IREF and not the drive of a logic gate. A 4-bit trim on the sink removes the up/down mismatch.

The IP is an analog core (bias, current cell, integrator with reset buffer, auto-zeroed comparator) on VDDA and a synthesisable sequencer on the logic supply. The controls between them pass through sky130_fd_sc_hd buffers on the logic supply.

## How to read the figures

Every figure names the run that made it and what was simulated:

- **extracted** means the bias, the cell and the comparator from their drawn layouts (Magic extraction with parasitic capacitance), with the integrator, the top-level wiring (estimated wire loads) and the bench's kit buffers from their schematics. The integrator and the top level are not drawn yet. Signoff's own tables call these rows "met on the schematic", because the configuration still holds schematic cells.
- **schematic** means a block bench on schematic copies, where named.
- **model** means the real-number model in Icarus, with its figures measured at the same corner by the block benches on the extracted netlists.

Unless stated, the figures come from CI: the clean-clone `.ci/run` of commit 358b76d (2026-12-24), `signoff run signoff/stilmon.toml`. The CI run of commit db9b7a9, with the faster conversion bench, gave the same figures and ended in SIGNOFF PASS. Trim is at mid code (8) unless stated.

## Pins

| Pin | Block | Direction | Function |
|---|---|---|---|
| VDDA, VSSA | analog core | supply | 1.62 V to 1.98 V analog supply and ground |
| VCCD, VSSD | sequencer | supply | logic supply (the benches run it at VDDA) |
| IREF | analog core | in | 200 nA reference, drawn out of the pin |
| INT | analog core | in | sensor input and integration node, held near VDDA/2 |
| TRIM[3:0] | analog core | in | static sink trim, mid code 8 (1000b) |
| CLK | sequencer | in | 4 MHz conversion clock |
| RST_N | sequencer | in | asynchronous reset, active low |
| CODE[7:0] | sequencer | out | last finished conversion |
| VALID | sequencer | out | high for one clock at the end of every conversion |

Between the sequencer and the core:

| Net | From | Function |
|---|---|---|
| RST | sequencer | connects INT to VRST |
| BUF_EN | sequencer | powers the reset buffer |
| CMP_EN | sequencer | powers the comparator |
| AZ | sequencer | auto-zero of the comparator on VRST |
| LATCH | sequencer | comparator strobe, rising edge |
| UP, DN | sequencer | steers the up source or the sink onto INT, never both |
| DOUT | comparator | decision, 1 keeps the trial bit |
| VRST | reset buffer | reset level, a buffered VDDA/2 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA and logic supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | °C |
| Clock | | 4 | | MHz |
| IREF | | 200 | | nA |
| Input current, full scale | −200 | | +200 | nA |
| Sensor | | 100 MΩ ∥ 2 pF to VDDA/2 | | |

The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

## Transfer function and timing

The code is round(128 + 128·Iin/IREF), clipped to 0 and 255. One LSB is 1.5625 nA of input, or 3.125 mV of residue on INT.

A conversion is eight trials of 263 clocks, 2104 clocks or 526 µs. In each trial INT is reset to VRST, the input and the cell's feedback are integrated for 256 clocks, and the comparator decides the sign of INT − VRST. In window clock k from 0 to 254 the sink is on INT when n − 1 > bitrev8(k), where n is the trial code, and the up source otherwise, so the sink runs n − 1 clocks and the up source 256 − n. The last window clock is idle, so no feedback moves INT while the comparator decides.

| Clock in trial | RST | BUF_EN | CMP_EN | AZ | UP / DN | LATCH |
|---|---|---|---|---|---|---|
| 0 to 5 | 1 | 1 | 0 | 0 | 0 / 0 | 0 |
| 6 to 255 | 0 | 0 | 0 | 0 | DDPM | 0 |
| 256 to 260 | 0 | 1 | 1 | 1 | DDPM | 0 |
| 261 (idle) | 0 | 0 | 1 | 0 | 0 / 0 | 0 |
| 262 | 0 | 0 | 1 | 0 | 0 / 0 | 1, then SAR update |

![Controls over the first trial of a conversion at +20 nA (trial code 128)](img/trial_timing.png)

The plot is the sequencer's outputs over the first trial, recorded from the Icarus model run in `make model-records` (`benches/model_run.sv` with `+trace`).

## Electrical characteristics

Min and max are over the three corners unless the row names one corner. "CI" is the clean-clone `.ci/run` of commit 358b76d.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Run, netlist |
|---|---|---|---|---|---|---|
| Resolution | | | 8 | | bit | |
| Conversion rate | 4 MHz clock, 2104 clocks | | 1901 | | S/s | |
| Code error | −180, −90, 0, 90, 180 nA, tt | −1.0 | codes 13, 70, 127, 185, 243 | +0.2 | LSB | CI, extracted |
| Code error | −180, 0, 180 nA, every corner | −1.0 | | +1.2 | LSB | CI, extracted (ff_hot at 0 nA: CI of commit db9b7a9, code 128) |
| Iup − Idn, trim at mid code | 30 mismatch samples, mean ± 3σ | −7.96 | mean 0.57 | +9.10 | nA | CI, extracted cell |
| Iup − Idn, best trim code | 30 mismatch samples, mean ± 3σ | −1.48 | mean 0.17 | +1.83 | nA | CI, extracted cell |
| Analog supply power | 0 nA, with the reference branch | | 3.21 | | µW | CI, extracted |
| Analog supply power | ±180 nA and 0 nA, every corner | 2.64 (ss_cold, +180 nA) | 2.99 to 3.33 | 3.95 (ff_hot, −180 nA) | µW | CI, extracted |
| Logic power | one conversion's activity, tt Liberty | | 11.6 | | µW | CI logic_flow, routed sequencer |
| Reset level VRST − VDDA/2 | worst trial of each conversion | −5.9 | | −3.1 | mV | CI conversion, extracted |
| Phase margin, every feedback loop | reset buffer, auto-zero loops | 66.0 | 66.0 | 116.2 | ° | CI stability, schematic stage copies |
| Wake-up settling | reset buffer and comparator after enable | 281 | 321 to 607 | 933 | ns | CI wakeup, extracted |
| Comparator offset after auto-zero | decision bench | −0.18 | −0.18 | −0.04 | mV | CI comp_decision, extracted |
| Comparator lag | residue rising 1.4 mV a clock | 0.25 | 0.25 / 0.27 (rise / fall) | 0.31 | clock | CI comp_decision, extracted |
| Comparator input noise | estimate from `.noise`, with kT/C | 0.339 | 0.339 | 0.383 | mV rms | CI model_sine characterisation, schematic stage copies |
| Trim step | adjacent codes | 1.05 | 1.06 to 1.09 | 1.12 | % | CI cell_trim, extracted |
| Trim span | codes 0 and 15 against 8 | −8.64 / +7.43 | −8.54 / +7.54 | −8.43 / +7.63 | % | CI cell_trim, extracted |
| SNDR, 90 % sine, 3 cycles, 4096 conversions | | 44.2 (ff_hot) | 45.2 | 45.9 (ss_cold) | dB | CI model_sine, model |
| Model code − transistor code | −180, −90, 0, 90, 180 nA, tt | 0 | 0 | 0 | LSB | CI model_match, model and extracted |
| Sequencer setup / hold slack | 4 MHz, ss and ff Liberty, 5 % derate | | 8.92 / 0.24 | | ns | CI logic_flow |
| Sequencer routing and DRC violations | | | 0 | | | CI logic_flow |

In the CI run of commit 358b76d the ff_hot conversion at 0 nA did not finish within signoff's 20-minute time-out, on a machine loaded with other runs, so its code is taken from the CI run of commit db9b7a9, after the conversion bench was made faster (see the note on the conversion bench run time).

## Power by block

Average supply current of each block from its own bench at tt, 1.8 V, 27 °C. The benches load each block with its next stage, so the sum (1.86 µA, 3.35 µW) is close to but not the same as the 3.21 µW that the whole conversion draws from VDDA at 0 nA.

| Block | Current | Condition | Run |
|---|---|---|---|
| stilmon_bias | 509 nA | DC, with the 200 nA reference branch | `signoff sim signoff/stilmon.toml bias_dc --corner tt`, tree of 358b76d, extracted |
| stilmon_cell | 587 nA | UP and DN alternating every clock | `signoff sim ... cell_steering --corner tt`, tree of 5ab0851 (cell unchanged since), extracted |
| stilmon_integ | 377 nA | one trial, buffer on 11 of 263 clocks | `signoff sim ... integ_reset --corner tt`, tree of 5ab0851, schematic |
| stilmon_comp | 390 nA | one trial, powered 7 of 263 clocks (14.1 µA while on) | CI comp_decision, extracted |
| Analog total | 1.78 µA, 3.21 µW | whole conversion at 0 nA | CI conversion, extracted |
| stilmon_seq | 11.6 µW | OpenSTA, tt Liberty, VCD of one conversion of the routed netlist | CI logic_flow |

The sequencer's power is mostly its 36 flip-flops' clock pins and the clock tree. Analog plus logic is 14.8 µW at typical, above the stretch goal of 12 µW. The conversion bench does not print this sum, so the stretch row reads "not measured".

## Area and layout

| Block | Area | Source |
|---|---|---|
| stilmon_bias | 5941 µm² | drawn, signoff figure `stilmon_bias.area_um2` |
| stilmon_cell | 8483 µm² | drawn, `stilmon_cell.area_um2` |
| stilmon_comp | 6370 µm² | drawn, `stilmon_comp.area_um2` |
| stilmon_integ | about 17100 µm² of MIM plate | not drawn; 17 units of 30 × 29 µm for the 30 pF and three of 28 × 28 µm for the 4.8 pF reservoir on VRST |
| stilmon_seq | 4151 µm² die, 2261 µm² in 225 cells | routed by `flow/run.sh` (CI logic_flow) |

The plots show diffusion, poly and metal 1 to 4 of each drawn block (`make images`), and the routed sequencer.

| stilmon_bias | stilmon_cell |
|---|---|
| ![stilmon_bias](img/stilmon_bias.png) | ![stilmon_cell](img/stilmon_cell.png) |

| stilmon_comp | stilmon_seq |
|---|---|
| ![stilmon_comp](img/stilmon_comp.png) | ![stilmon_seq](img/stilmon_seq.png) |

## Offset and trim

Half of Iup − Idn is the converter's input offset, so one LSB of offset is 3.125 nA of Iup − Idn. The trim search runs inside the cell_mismatch bench: each fixed-seed mismatch sample of the extracted cell and bias is measured at mid code and then at all 16 trim codes, and the code that leaves the smallest Iup − Idn is taken.

| | Mean | σ | Mean − 3σ | Mean + 3σ | In offset LSB (mean ± 3σ) |
|---|---|---|---|---|---|
| Mid code (8), before trim | 0.57 nA | 2.84 nA | −7.96 nA | +9.10 nA | −2.55 to +2.91 |
| Best trim code | 0.17 nA | 0.55 nA | −1.48 nA | +1.83 nA | −0.47 to +0.59 |

The best codes of the 30 samples run from 6 to 11. The specification's limit before trim is ±12.5 nA (4 LSB), and the project holds the trimmed offset to ±3.125 nA (1 LSB) in the row `trimmed_offset`. Run: CI (commit 358b76d), 30 samples at tt.

![Iup − Idn of each mismatch sample at mid code and at its best trim code](img/trim.png)

## Model

The real-number model (`model/stilmon_model.sv`) runs the same sequencer RTL in Icarus. Its figures are measured at each corner by the block benches on the extracted netlists, in the same run.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Up and sink current / IREF | 1.0000 / 0.9995 | 1.0000 / 0.9956 | 1.0000 / 1.0030 | model_cell.sp |
| Charge a swap | −0.449 fC | −0.345 fC | −0.544 fC | model_cell.sp |
| INT capacitance | 30.4 pF | 34.0 pF | 26.9 pF | model_integ.sp |
| VRST − VDDA/2 | −2.9 mV | −2.1 mV | −4.2 mV | integ_reset.sp |
| Reset buffer output resistance | 2.76 kΩ | 3.23 kΩ | 2.71 kΩ | integ_reset.sp |
| Comparator offset | −0.18 mV | −0.04 mV | −0.14 mV | comp_decision.sp (full=0) |
| Comparator noise (estimate from `.noise`) | 0.339 mV | 0.383 mV | 0.341 mV | comp_noise.sp |
| SNDR | 45.2 dB | 45.9 dB | 44.2 dB | model_sine |

Run: CI (commit 358b76d), model_sine at each corner. The 4096 conversions took 119 to 130 s of one CPU in Icarus there.

The swap charge is what limits the SNDR. It bows the transfer curve by about one LSB around mid-scale and puts the second harmonic near −48 dBc. With the swap charge set to zero the model gives 48.3 dB at tt, close to the 49.0 dB of an ideal 8-bit quantiser at 90 % of full scale.


## Transfer curve, linearity and spectrum (model)

These come from `make model-records`, which characterises the blocks at each corner like model_sine and then runs the model on a slow ramp from −204 to +204 nA over 8192 conversions (32 a code) and on a 90 % sine of 67 cycles over 16384 conversions. The run went from 16:40 to 18:19 UTC on 2026-12-24, started on the tree of commit 358b76d, and the integrator's units were merged into multiplied devices (commit db9b7a9, electrically the same) while it ran. Its tables are in `doc/data/` and the plots are made from them by `make plots`.

| Corner | DNL | INL (about the best line) | Missing codes | SNDR, 67 cycles in 16384 conversions |
|---|---|---|---|---|
| tt | −0.33 to +0.34 LSB | −0.68 to +0.66 LSB | 0 | 43.1 dB |
| ss_cold | −0.39 to +0.38 LSB | −0.66 to +0.56 LSB | 0 | 43.5 dB |
| ff_hot | −0.20 to +0.34 LSB | −0.78 to +0.78 LSB | 0 | 42.5 dB |

The INL is the bow of the swap charge, largest at mid-scale where a window holds the most swaps. The long spectrum reads 1 to 2 dB below the 3-cycle SNDR of model_sine, and at ff_hot it is below the 43 dB that the specification sets for the 3-cycle record. The two records differ in length and in input frequency (1.4 Hz against 7.8 Hz), and the cause of the difference has not been traced.

![Code against input, model at tt, with the five transistor conversions of the CI run of commit db9b7a9](img/transfer.png)

![DNL and INL of the model at the three corners](img/linearity.png)

![Spectrum of 16384 conversions of a 90 % sine, model at tt](img/spectrum.png)

## Limitations

- The integrator (with the 30 pF MIM array) and the top level are not drawn yet, so every "extracted" figure still has a schematic integrator and estimated top-level wiring.
- The cell moves −0.34 fC a swap on its steering bench and −0.45 fC (tt) to −0.55 fC (ff_hot) on the model's alternating pattern, against the plan's 0.15 fC. With up to 254 swaps a window this bows the codes by about −1 LSB around mid-scale (code 127 at 0 nA and tt), and it is what holds the model's SNDR at 44 to 46 dB. Near the ends of the scale the charge a swap is larger (−1.2 to −1.4 fC at trial codes 16 and 240), because the cell's currents do not settle within one clock.
- After INT has sat at a rail the cell takes 5 to 7 µs to recover its currents to 0.1 %. Only the first trials of an overrange conversion drive INT that far, and a +90 nA conversion right after ±250 nA read 186 (ideal 185.6) at tt and ff_hot (`make overrange` on commit 0e2eaec).
- The bias has no start-up aid. It starts from the reference current alone, within 9.5 to 16.4 µs at the four corner crossings (`make crossings` on commit 0e2eaec).
- The comparator noise is an estimate from `.noise` of the open-loop chain with the sampled kT/C added, because ngspice has no periodic noise analysis.
- RST_N is asynchronous and has no synchroniser. A release close to a clock edge can shorten the first trial's reset from six clocks to five, which still settles INT (the reset buffer's wake-up is at most 933 ns).
- The sequencer draws 11.9 µW at 4 MHz, mostly in its 36 flip-flops and the clock tree, so analog plus logic power is 15.1 µW, above the 12 µW stretch goal. Clock gating of the code and SAR registers would be needed to reach it.
- One transistor conversion takes 7 to 10 minutes of one CPU in ngspice, against the plan's 5.
