# Stilmon datasheet

Stilmon is a current-input 8-bit successive-approximation converter for SKY130 at 1.8 V. It reads a bidirectional sensor current of up to ±200 nA, such as a core's leakage replica, directly into a code at 1901 S/s from a 4 MHz clock, with no transimpedance stage. The feedback is a single up/down current cell modulated by dyadic digital pulse modulation (DDPM). Both feedback currents are mirrored from a 200 nA reference, so full scale follows IREF and not the drive of a logic gate. A 4-bit trim on the sink removes the up/down mismatch.

The IP is an analog core (bias, current cell, integrator with reset buffer, auto-zeroed comparator) on VDDA and a synthesisable sequencer on the logic supply. The controls between them pass through sky130_fd_sc_hd buffers on the logic supply.

## How to read the figures

Every figure names the run that made it and what was simulated:

- **extracted** means netlists extracted by Magic, with parasitic capacitance, from the drawn layouts. The converter benches simulate the extracted macro with its straps, the block benches their extracted blocks, and the benches' kit buffers come from the kit's layout. The stability row alone still runs schematic copies, of the reset switch and the integration array beside the extracted reset buffer whose loop it opens.
- **schematic** means a block bench on schematic copies, where named.
- **model** means the real-number model in Icarus, with its figures measured at the same corner by the block benches on the extracted netlists.

Unless stated, the figures come from CI: the clean-clone `.ci/run` of commit 28b53fb (2026-12-25, empty HOME, SIGNOFF PASS on all six configurations), `signoff run signoff/stilmon.toml`, with the converter benches on the extracted macro. Trim is at mid code (8) unless stated. Every transistor run starts from the power-up state and converts twice, and the code rows read the second conversion, the first that raises VALID.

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
| CODE[7:0] | sequencer | out | last valid conversion, 0 until the first VALID |
| VALID | sequencer | out | high for one clock at the end of every conversion except the first after reset |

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

### Power-up and the first conversion

While RST_N is low the sequencer holds RST open and the cell dumps both of its currents, so only the sensor moves INT, which runs to a rail (a junction drop beyond it) within about 0.35 ms at 180 nA. The first reset after RST_N rises brings INT back to VRST within its six clocks from either rail. The reset buffer follows a sample of VMID that is taken in every reset and is empty at power-up, so it settles over the resets of the first conversion. The first conversion after reset therefore loads no code and raises no VALID, and the first valid code is that of the second conversion, 1052 µs after RST_N rises. The conversion bench starts every run this way and reads the second conversion.

### Supply rejection

INT's reset level and the level that VRST is driven back to for the auto-zero come from one sample of VMID, held on a VSSA-referenced capacitor from the reset to the strobe, so a supply change within a trial does not move one against the other. A 20 mV step of VDDA between a trial's reset and its auto-zero shifts the threshold against INT's reset level by 0.19 mV at tt, 0.18 mV at ss_cold and 0.25 mV at ff_hot (0.08 LSB at most, project row `supply_threshold`, CI on the extracted integrator and comparator). The same step moved it by 9.5 to 9.9 mV when the buffer followed VMID directly (schematic integrator). The comparator's own threshold still follows VDDA between its auto-zero and the strobe, so 10 mV peak of ripple moves the code by up to 2 LSB from 30 kHz up and not at 7 kHz and below (the ripple runs in the note on supply rejection, and Limitations).

### Input rate

The converter has no sample-and-hold. Each trial integrates the input over its own 64 µs window, so an input that moves by more than half an LSB (0.78 nA) within one 526 µs conversion, about 1.5 µA/s, is read with errors. The 3-cycle sine of model_sine moves by up to 0.53 LSB a conversion, and 17 cycles by up to 3.0 LSB. The model with every figure at its ideal value (no swap charge, offset, lag, noise or reset resistance) gives 48.9 dB for 3 cycles in 4096 conversions and 44.9 dB for 17 cycles (one run each on the tree of commit bd7fb52), and the long spectrum below (67 cycles in 16384 conversions, the rate of 17 cycles in 4096) reads lower than model_sine for that reason.

## Electrical characteristics

Min and max are over the three corners unless the row names one corner. "CI" is the clean-clone `.ci/run` of commit 28b53fb.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Run, netlist |
|---|---|---|---|---|---|---|
| Resolution | | | 8 | | bit | |
| Conversion rate | 4 MHz clock, 2104 clocks | | 1901 | | S/s | |
| Code error, first valid conversion | −180, −90, 0, 90, 180 nA, tt | −0.4 | codes 13, 70, 128, 186, 243 | +0.4 | LSB | CI, extracted macro |
| Code error, first valid conversion | −180, 0, 180 nA, every corner | −0.2 | | +1.0 (ff_hot, 0 nA) | LSB | CI, extracted macro (ss_cold 13, 128, 244; ff_hot 13, 129, 243) |
| Iup − Idn, trim at mid code | 30 mismatch samples, mean ± 3σ | −6.43 | mean 0.25 | +6.92 | nA | CI, extracted cell |
| Iup − Idn, best trim code | 30 mismatch samples, mean ± 3σ | −1.85 | mean 0.04 | +1.94 | nA | CI, extracted cell |
| Code error over mismatch, best trim code | −180, 0, +180 nA, 30 samples each corner, mean ± 3σ, before rounding | −3.03 (tt, +180 nA) | | +2.91 (tt, +180 nA) | LSB | CI model_mismatch, model on the extracted bias and cell |
| Window charge, real DDPM window from idle | trial codes 16, 64, 128, 192, 240 | −1.8 (ss_cold) | −0.5 to +11.2 | +23.8 (ff_hot, code 128) | fC | CI cell_windows, extracted cell |
| Analog supply power | 0 nA, with the reference branch, second conversion | | 3.21 | | µW | CI, extracted macro |
| Analog supply power | ±180 nA and 0 nA, every corner | 2.63 (ss_cold, +180 nA) | 2.97 to 3.31 | 3.92 (ff_hot, −180 nA) | µW | CI, extracted macro |
| Logic power | one conversion's activity, tt Liberty | | 5.03 | | µW | CI logic_flow and conversion at tt, 0 nA, routed sequencer |
| Analog plus logic power | 0 nA | | 8.24 | | µW | CI conversion at tt, 0 nA |
| Reset level VRST − VDDA/2 | worst trial of the second conversion | −55.4 (ss_cold, the VMID sample still filling) | −2.6 to −1.6 | −1.6 | mV | CI conversion, extracted macro |
| Phase margin, every feedback loop | reset buffer, auto-zero loops | 67.6 | 67.6 | 117.0 | ° | CI stability, extracted stages, schematic copies of the reset buffer's parts |
| Wake-up settling | reset buffer and comparator after enable | 224 | 463 to 660 | 976 | ns | CI wakeup, extracted macro |
| Comparator offset after auto-zero | decision bench | −0.27 | −0.27 | −0.20 | mV | CI comp_decision, extracted |
| Comparator lag | residue rising 1.4 mV a clock | 0.25 | 0.25 / 0.27 (rise / fall) | 0.31 | clock | CI comp_decision, extracted |
| Comparator input noise | estimate from `.noise`, with kT/C | 336 | 336 | 379 | µV rms | CI comp_noise, extracted stages |
| Trim step | adjacent codes | 1.05 | 1.06 to 1.09 | 1.12 | % | CI cell_trim, extracted |
| Trim span | codes 0 and 15 against 8 | −8.64 / +7.43 | −8.54 / +7.54 | −8.43 / +7.63 | % | CI cell_trim, extracted |
| SNDR, 90 % sine, 3 cycles, 4096 conversions | | 47.9 (ss_cold) | 48.3 | 48.3 | dB | CI model_sine, model |
| Model code − transistor code | −180, −90, 0, 90, 180 nA, tt, second conversion | 0 | 0 | 0 | LSB | CI model_match, model and extracted macro |
| Threshold shift, 20 mV VDDA step between reset and auto-zero | ±20 mV | −0.24 | ±0.19 | +0.25 | mV | CI integ_supply, extracted integrator and comparator |
| Net step on INT, release to strobe | drawn integrator alone | −0.12 | −0.11 | +0.00 | mV | CI signoff/stilmon_integ.toml, extracted integrator |
| Sequencer setup / hold slack | 4 MHz, ss and ff Liberty, 5 % derate | | 8.87 / 0.15 | | ns | CI logic_flow |
| Sequencer routing and DRC violations | | | 0 | | | CI logic_flow |

At ff_hot the conversion at 0 nA reads 129, one code above the ideal (see the note on the code at 0 nA at ff_hot). The code rows are met at every corner.

## Power by block

Average supply current of each block from its own bench at tt, 1.8 V, 27 °C. The benches load each block with its next stage, so the sum is close to but not the same as what the whole conversion draws from VDDA at 0 nA.

| Block | Current | Condition | Run |
|---|---|---|---|
| stilmon_bias | 509 nA | DC, with the 200 nA reference branch | `signoff sim signoff/stilmon.toml bias_dc --corner tt`, tree of 358b76d (bias unchanged since), extracted |
| stilmon_cell | 577 nA | UP and DN alternating every clock | `signoff sim ... cell_steering --corner tt`, tree of ce213ec, extracted |
| stilmon_integ | 377 nA | one trial, buffer on 11 of 263 clocks | `signoff sim ... integ_reset --corner tt`, tree of 5ab0851, schematic |
| stilmon_comp | 390 nA | one trial, powered 7 of 263 clocks (14.1 µA while on) | CI of 358b76d, comp_decision, extracted (comparator unchanged since) |
| Analog total | 1.79 µA, 3.22 µW | whole second conversion at 0 nA | CI conversion, extracted |
| stilmon_seq | 5.04 µW | OpenSTA, tt Liberty, VCD of one conversion of the routed netlist | CI conversion at tt and 0 nA (its own flow run) |

Three kit clock gates clock every register of the sequencer that changes only on known clocks, so only its 11 window-count and steering flip-flops take the free-running clock. Its 5.04 µW split into 2.43 µW of flip-flops, 1.27 µW of clock buffers and gates and 1.33 µW of combinational logic (the note on the clock gating). Analog plus logic is 8.26 µW at typical.

## Area and layout

| Block | Area | Source |
|---|---|---|
| stilmon_bias | 5941 µm² | drawn, signoff figure `stilmon_bias.area_um2` |
| stilmon_cell | 8483 µm² | drawn, `stilmon_cell.area_um2` |
| stilmon_comp | 6370 µm² | drawn, `stilmon_comp.area_um2` |
| stilmon_integ | 29312 µm² | drawn, `stilmon_integ.area_um2` (220 × 133 µm) |
| stilmon (analog macro) | 89918 µm² | drawn, `stilmon.area_um2` (436.3 × 206.1 µm), LEF from `make lef` |
| stilmon_seq | 4625 µm² die, 2500 µm² in 259 cells | routed by `flow/run.sh` on commit ef7523e |

The plots show diffusion, poly and metal 1 to 5 of each drawn block (`make images`), and the routed sequencer (the layout plot of `flow/run.sh`, reduced to 450 pixels).

| stilmon_bias | stilmon_cell |
|---|---|
| ![stilmon_bias](img/stilmon_bias.png) | ![stilmon_cell](img/stilmon_cell.png) |

| stilmon_integ | stilmon_comp |
|---|---|
| ![stilmon_integ](img/stilmon_integ.png) | ![stilmon_comp](img/stilmon_comp.png) |

| stilmon (analog macro) | stilmon_seq |
|---|---|
| ![stilmon](img/stilmon.png) | ![stilmon_seq](img/stilmon_seq.png) |

## Offset and trim

Half of Iup − Idn is the converter's input offset, so one LSB of offset is 3.125 nA of Iup − Idn. The trim search runs inside the cell_mismatch bench: each fixed-seed mismatch sample of the extracted cell and bias is measured at mid code and then at all 16 trim codes, and the code that leaves the smallest Iup − Idn is taken.

| | Mean | σ | Mean − 3σ | Mean + 3σ | In offset LSB (mean ± 3σ) |
|---|---|---|---|---|---|
| Mid code (8), before trim | 0.25 nA | 2.22 nA | −6.43 nA | +6.92 nA | −2.06 to +2.21 |
| Best trim code | 0.04 nA | 0.63 nA | −1.85 nA | +1.94 nA | −0.59 to +0.62 |

The best codes of the 30 samples run from 6 to 10. The specification's limit before trim is ±12.5 nA (4 LSB), and the project holds the trimmed offset to ±3.125 nA (1 LSB) in the row `trimmed_offset`. Run: CI (commit 97f5616), 30 samples at tt.

![Iup − Idn of each mismatch sample at mid code and at its best trim code](img/trim.png)

## Gain over mismatch

Full scale is set by Iup and Idn against IREF, that is by the reference units in the bias against the up and sink units in the cell. The trim moves only the sink, so after the trim the common error of the two currents stays as a gain error. The bench model_mismatch takes each mismatch sample's extracted bias and cell at its best trim code and runs the model at −180, 0 and +180 nA with those currents, with every other model figure ideal.

| Corner | σ (3σ) of Iup/IREF | σ of Idn/IREF, mid code | σ of Idn/IREF, best code | Code error at −180 nA, mean ± 3σ | at 0 nA | at +180 nA |
|---|---|---|---|---|---|---|
| tt | 0.70 % (2.1 %) | 1.09 % | 0.85 % | −2.28 to +2.51 LSB | −0.58 to +0.62 LSB | −3.03 to +2.91 LSB |
| ss_cold | 0.75 % (2.3 %) | 1.15 % | 0.79 % | −2.48 to +2.71 LSB | −0.61 to +0.62 LSB | −2.84 to +2.65 LSB |
| ff_hot | 0.62 % (1.9 %) | 0.96 % | 0.70 % | −2.02 to +2.21 LSB | −0.65 to +0.61 LSB | −2.56 to +2.30 LSB |

The code errors are before rounding, from the residue of the last trial, because after the trim every sample reads 128 at 0 nA. The project rows `mismatch_code_minus180`, `mismatch_code_zero` and `mismatch_code_plus180` hold them within ±4 LSB. Run: CI (commit 97f5616), 30 samples at each corner. A die at 3σ therefore reads up to 3 LSB off at ±180 nA after the trim, on top of the typical code error. A system that needs better must calibrate the gain against IREF.

## Model

The real-number model (`model/stilmon_model.sv`) runs the same sequencer RTL in Icarus. Its figures are measured at each corner by the block benches on the extracted netlists, in the same run. The swap charge comes from real DDPM windows from idle at five trial codes: a least-squares fit of q1·s + q2·s² over the swap counts s of the windows, which the model adds over each window.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Up and sink current / IREF | 1.0000 / 1.0003 | 1.0000 / 0.9963 | 1.0000 / 1.0039 | cell_windows.sp |
| Window charge, codes 16 / 64 / 128 / 192 / 240 | −0.5 / +2.5 / +11.1 / +4.8 / +0.7 fC | −1.1 / −0.7 / +3.9 / −0.2 / −0.7 fC | +1.0 / +9.0 / +24.0 / +11.8 / +2.5 fC | cell_windows.sp |
| q1, q2 | +0.0117 fC, +1.28·10⁻⁴ fC | −0.0242 fC, +1.58·10⁻⁴ fC | +0.0669 fC, +1.12·10⁻⁴ fC | fit of the window charges |
| INT capacitance | 30.4 pF | 34.0 pF | 26.9 pF | model_integ.sp |
| VRST − VDDA/2 | −2.9 mV | −2.1 mV | −4.2 mV | integ_reset.sp |
| Reset buffer output resistance | 2.76 kΩ | 3.23 kΩ | 2.71 kΩ | integ_reset.sp |
| Comparator offset | −0.18 mV | −0.04 mV | −0.14 mV | comp_decision.sp (full=0) |
| Comparator lag, rising / falling | 0.25 / 0.27 clock | 0.29 / 0.31 clock | 0.26 / 0.27 clock | comp_decision.sp (full=0) |
| Comparator noise (estimate from `.noise`) | 0.339 mV | 0.383 mV | 0.341 mV | comp_noise.sp |
| SNDR | 48.3 dB | 47.9 dB | 48.2 dB | model_sine |

Run: CI (commit 97f5616), model_sine at each corner. The 4096 conversions took 71 to 79 s of one CPU in Icarus there, with the rest of CI on the machine.

The model with every figure at its ideal value gives 48.9 dB for the same sine (one run of 4096 conversions on the tree of commit bd7fb52), and an ideal 8-bit quantiser 49.0 dB. Before the cell's swap charge cure the window charge was −86.5 fC at trial code 128 at tt (−105.4 fC at ff_hot), which bowed the transfer curve by about one LSB around mid-scale and held the SNDR at 44.2 to 45.9 dB (CI of 358b76d).

## Transfer curve, linearity and spectrum (model)

These come from `make model-records`, which characterises the blocks at each corner like model_sine and then runs the model on a slow ramp from −204 to +204 nA over 8192 conversions (32 a code) and on a 90 % sine of 67 cycles over 16384 conversions. The run went from 03:03 to 03:13 UTC on 2026-12-25, on the tree of commit bd7fb52 with document changes only. Five short Icarus runs of the model (the ideal-model sines and a check at ff_hot) ran beside it for about two minutes. Its tables are in `doc/data/` and the plots are made from them by `make plots`.

| Corner | DNL | INL (about the best line) | Missing codes | SNDR, 67 cycles in 16384 conversions |
|---|---|---|---|---|
| tt | −0.36 to +0.31 LSB | −0.30 to +0.20 LSB | 0 | 44.7 dB |
| ss_cold | −0.39 to +0.37 LSB | −0.31 to +0.22 LSB | 0 | 44.6 dB |
| ff_hot | −0.27 to +0.27 LSB | −0.26 to +0.22 LSB | 0 | 44.7 dB |

The INL is within ±0.35 LSB at every corner. The long spectrum reads about 3.5 dB below model_sine because its input moves by up to 3 LSB a conversion (see Input rate). The model with every figure ideal gives 44.9 dB at that rate.

![Code against input, model at tt, with the five transistor conversions of the CI run of commit 97f5616](img/transfer.png)

![DNL and INL of the model at the three corners](img/linearity.png)

![Spectrum of 16384 conversions of a 90 % sine, model at tt](img/spectrum.png)

## Limitations

- At ff_hot the code at 0 nA reads 129 (ideal 128). The reset buffer's offset differs between its reset and auto-zero states there (VRST at the end of the auto-zero sits 1.9 mV below its reset level on the drawn integrator), and INT's residues sit about 1.1 mV above their ideal values for reasons not yet traced (see the note on the code at 0 nA at ff_hot).
- The reset buffer's VMID sample fills from the 9 nA VMID stack after power-up. At ss_cold VRST sits 62 mV below VDDA/2 in the first valid conversion and 23 mV below after 1.1 ms, which the sensor's 100 MΩ turns into up to 0.4 LSB of input error (see the note on the power-up state).
- VDDA ripple from 30 kHz up moves the code by up to 2 LSB for 10 mV peak (1 MHz, ss_cold, in the ripple runs on commit cc9a93a), because the comparator's first stage follows VDDA between its auto-zero and the strobe. Ripple at 7 kHz and below does not move it (see Supply rejection).
- The up and sink currents one clock after a swap are 0.27 to 0.43 % below their static values, against the plan's 0.1 %, because the idle output cascode keeps drawing from OUT while its source drifts. The window bench includes this charge.
- Three parasitic couplings from nodes that swing at every swap into the mirror drains stay above the plan's 0.1 fF: 0.142 fF from the sink dump node to an, and 0.172 fF from each dump cascode source inside its switch pair. The window charge on the extracted cell includes them.
- An input that moves faster than about 1.5 µA/s is read with errors, because the converter has no sample-and-hold (see Input rate).
- After INT has sat at a rail the cell takes 5 to 7 µs to recover its currents to 0.1 %. Only the first trials of an overrange conversion drive INT that far, and a +90 nA conversion right after ±250 nA read 186 (ideal 185.6) at tt and ff_hot (`make overrange` on commit 0e2eaec, before the cell's cure, and not run again).
- The bias has no start-up aid. It starts from the reference current alone, within 9.5 to 16.4 µs at the four corner crossings (`make crossings` on commit cc9a93a).
- The comparator noise is an estimate from `.noise` of the open-loop chain with the sampled kT/C added, because ngspice has no periodic noise analysis.
- RST_N is asynchronous and has no synchroniser. A release close to a clock edge can shorten the first trial's reset from six clocks to five, which still settles INT (the reset buffer's wake-up is at most 933 ns).
- The code error over mismatch is stated from the model with each sample's currents and every other figure ideal. The transistor rows run the nominal devices.
