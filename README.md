# Stilmon

Stilmon is a current-input 8-bit successive-approximation converter for SKY130 at 1.8 V. It converts a bidirectional sensor current of up to ±200 nA into a code at 1901 S/s from a 4 MHz clock, with no transimpedance stage, for under 4 µW of analog power. It is placed once per processor core to read the core's leakage replica for body-bias and DVFS control.

The feedback is dyadic digital pulse modulation (DDPM). In each of the eight SAR trials the trial code sets the pulse density of a 256-clock stream that steers a 200 nA up source or a 200 nA sink onto the integration node, against the input current. The comparator then reads the sign of the residue, so the code is round(128 + 128·Iin/IREF). Both feedback currents are mirrored from the 200 nA reference, so full scale follows IREF and not the drive of a logic gate.

```
                 IREF (200 nA out of the pin)
                   |
            +--------------+  VBP VBPC VBNC   +----------------+
            | stilmon_bias |----------------->| stilmon_cell   |  UP, DN, TRIM[3:0]
            +--------------+                  | up 200 nA      |<----------------+
               |VMID   |VBN                   | sink 200 nA    |                 |
               v       v                      +-------+--------+                 |
        +---------------+                             | OUT                      |
        | stilmon_integ |  RST, BUF_EN          INT   v                          |
 Iin -->| 30 pF, reset  |<-------------------- ----+--+------ sensor             |
        | buffer, VRST  |                          |                             |
        +-------+-------+                          | IN                          |
                | VRST                      +------+-------+   DOUT  +-----------+----+
                +-------------------------->| stilmon_comp |-------->| stilmon_seq    |
                                        REF | auto-zeroed  |         | SAR and DDPM   |--> CODE[7:0]
                                            +--------------+         | sequencer (SV) |--> VALID
                                          CMP_EN, AZ, LATCH <--------+----------------+
```

The sequencer is synthesisable SystemVerilog. In the transistor benches it runs inside ngspice through d_cosim with Verilator, and its outputs reach the analog blocks through sky130_fd_sc_hd buffers on the logic supply. The same RTL runs in Icarus against a real-number model of the analog core, and through Yosys and the stock OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`).

## Model

`model/stilmon_model.sv` integrates the sensor current and the cell's feedback on INT once a clock, adds the charge of each swap between up and sink clocks, resets INT to VRST through the reset buffer's output resistance, and decides at the strobe with the comparator's offset, lag and a seeded normal noise draw. Its figures are measured at each corner by the block decks (`benches/cell_windows.sp`, `benches/model_integ.sp`, `benches/integ_reset.sp`, `benches/comp_decision.sp` with `full=0`, `benches/comp_noise.sp`) on the same extracted netlists as the transistor benches, and passed to Icarus as plusargs by `stilmon/model.py`. The comparator noise is an estimate from `.noise`, because ngspice has no periodic noise analysis.

The swap charge of a window is not proportional to its swap count s, because the cell's currents have not settled one clock after a swap. The window deck runs real DDPM windows of trial codes 16, 64, 128, 192 and 240 from idle, and a least-squares fit of q1·s + q2·s² through their charges gives a charge a swap and one a swap squared. The model adds q1 + q2·(2k − 1) at the k-th swap of a window, which sums to the fitted window charge. The datasheet's model section lists the figures at each corner.

| Bench | What it runs |
|---|---|
| model_sine | The blocks characterised at the corner, then 4096 conversions of a 90 % full-scale sine with 3 cycles, and the SNDR from an FFT (`stilmon/spectrum.py`) |
| model_mismatch | For each of 30 fixed-seed mismatch samples at every corner: the up and sink currents of the extracted bias and cell at mid trim and at the best trim code (`benches/cell_mismatch.sp`), then one model conversion at −180, 0 and +180 nA with that sample's currents at its best code, and the code error before and after rounding |
| model_match | At tt, the model and the transistors at the same input, both made in the run, two conversions each, and the difference of the second codes |
| logic_bench | `benches/logic_bench.sv`: the sequencer around the model in Icarus, checked clock by clock against the control table and the DDPM pattern, codes at twenty inputs against the ideal, VALID every 2104 clocks from the second conversion after reset, and a reset in the middle of a conversion with every output checked for X and Z |
| logic_flow | `flow/run.sh`: Yosys and the stock OpenROAD flow at 4 MHz, timed at the slow and fast Liberty corners with a 5 % derate, and the sequencer's power from OpenSTA at typical with the activity of one conversion |

`make model-records` runs the model's linearity from a slow ramp and a 16384-conversion spectrum at each corner outside CI, and copies their tables to `doc/data/`. `make plots` draws the datasheet's plots from those tables.

## Blocks

| Block | File | Function |
|---|---|---|
| stilmon_bias | `spice/stilmon_bias.spice` | Cascoded PMOS reference from IREF, low-voltage cascode gates, VMID = VDDA/2 from a symmetric stack, and VBN for the power-gated blocks |
| stilmon_cell | `spice/stilmon_cell.spice` | Cascoded up source and trimmed sink, always on, steered to OUT or dumped to a rail. Trim spans −8.5 % to +7.5 % in 16 steps, mid code 8 |
| stilmon_integ | `spice/stilmon_integ.spice` | 30 pF of MIM, reset switch, and a power-gated class-AB buffer that copies a VMID sample taken in reset to VRST |
| stilmon_comp | `spice/stilmon_comp.spice`, `spice/stilmon_comp_stage.spice` | 1 pF coupling capacitor, two auto-zeroed current-limited gain stages, power gating, and a flip-flop that holds DOUT |
| stilmon | `spice/stilmon.spice` | Top level that wires the four blocks, drawn as the analog macro by `layout/stilmon.py` |
| stilmon_seq | `rtl/stilmon_seq.sv`, `rtl/stilmon_clock_gate.sv` | Trial counter, DDPM steering on the bit-reversed window count, SAR register, CODE and VALID, with three kit clock gates for every register that changes only on known clocks |
| stilmon_model | `model/stilmon_model.sv` | Real-number model of the analog core for Icarus, with its figures taken from the block benches at each corner |

Each trial is 263 clocks. INT is reset to VRST for clocks 0 to 5, the window runs from the release of RST to the rising edge of LATCH (256 clocks), the comparator auto-zeros on VRST in clocks 256 to 260 and reads INT in clock 261, and LATCH strobes it at clock 262. Clock 261 is also the last window clock, and it is idle: no feedback current moves INT while the comparator decides. A conversion is 2104 clocks (526 µs), and VALID is high for one clock at the end of every conversion except the first after reset, while the reset buffer's VMID sample settles. The design notes in `doc/notes/` describe each block, and `doc/design_review.rst` lists the review findings and what covers them.

## Layout

The bias, the cell, the integrator and the comparator are drawn by klayout.db scripts in `layout/` (`make layout` writes `build/gds/CELL.gds`), with the device shapes of `layout/devices.py`. The comparator places its gain stages and auto-zero switches as drawn cells of their own, which the stability and noise benches open, and the integrator places its reset buffer as a drawn cell, whose loop the stability bench opens. Each block passes DRC in the kit's KLayout deck and in Magic's full rules and matches its schematic in netgen, in `signoff run signoff/stilmon_CELL.toml`. The benches simulate their extracted netlists, and the benches' kit logic buffers come from the kit's layout. The plots below show diffusion, poly and metal 1 to 5, and are made from the GDS by `make images` (`layout/render.py`).

| Block | Area | Layout |
|---|---|---|
| stilmon_bias | 5941 µm² | ![stilmon_bias](doc/img/stilmon_bias.png) |
| stilmon_cell | 8483 µm² | ![stilmon_cell](doc/img/stilmon_cell.png) |
| stilmon_integ | 29136 µm² | ![stilmon_integ](doc/img/stilmon_integ.png) |
| stilmon_integ_buffer (inside stilmon_integ, with its reservoir) | 9134 µm² | ![stilmon_integ_buffer](doc/img/stilmon_integ_buffer.png) |
| stilmon_comp | 6370 µm² | ![stilmon_comp](doc/img/stilmon_comp.png) |
| stilmon_comp_stage, stilmon_comp_stage_wide, stilmon_comp_switch (inside stilmon_comp) | 172, 271 and 12 µm² | ![stage](doc/img/stilmon_comp_stage.png) ![wide stage](doc/img/stilmon_comp_stage_wide.png) ![switch](doc/img/stilmon_comp_switch.png) |
| stilmon, the analog macro | 89918 µm² (436.3 × 206.1 µm) | ![stilmon](doc/img/stilmon.png) |

The cell's up and sink mirrors are two common-centroid arrays (ABBA between dummies), and its fifteen trim divider units sit in one row in an interleaved bit order. The bias places its reference and mirror units in one row between dummies, and the comparator keeps each auto-zero switch with its half-size dummies on one diffusion. The integrator puts its 30 pF on one VSSA plate above a channel of metal 3 tracks, with INT kept out of the channel and the VMID sample between two VSSA tracks. Its reset buffer keeps each feed device over its follower and joins the mirror gates on metal 1, so that the nodes that set the buffer's second poles stay a few µm long. The macro (`layout/stilmon.py`) places the four blocks at fixed origins, straps their nets with VSSA shields beside INT and the bias lines, draws VDDA and VSSA rings on metal 5 and labels every port at its edge, and `make lef` writes its LEF abstract with Magic (`layout/stilmon_lef.tcl`). `signoff run signoff/stilmon_macro.toml` checks its DRC, LVS, extraction and LEF, and the converter benches (conversion, model_match) simulate its extraction, straps included. The notes on each layout give the floorplan and the checks.

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 28b53fb (2026-12-25, empty HOME), in which all six configurations ended in SIGNOFF PASS. Every transistor figure is simulated on extracted layouts: the converter benches on the extracted macro, the block benches on the extracted blocks, and the benches' kit buffers from the kit's layout. The one exception is the stability row, which opens the reset buffer's loop in schematic copies of the buffer, the reset switch and the array, because the drawn integrator holds them flat, so signoff's table says "met on the schematic" for it alone. Each conversion run starts from the power-up state with INT at a rail and converts twice. The first conversion after reset raises no VALID, so the code rows read the second. The datasheet (`doc/datasheet.md`) gives every figure with its run.

| Row | Limit | Result | Worst case |
|---|---|---|---|
| Code error at −180, −90, 0, 90, 180 nA, tt | ±2 LSB | −0.4 to +0.4 LSB (codes 13, 70, 128, 186, 243) | ±90 nA |
| Code error at −180, 0, 180 nA, every corner | ±4 LSB | −0.2 to +1.0 LSB (ss_cold 13, 128, 244; ff_hot 13, 129, 243) | ff_hot, 0 nA |
| Iup − Idn, 30 fixed-seed samples, tt, mean ± 3σ | ±12.5 nA | −6.43 to +6.92 nA | |
| Iup − Idn at the best trim code (project row) | ±3.125 nA | −1.85 to +1.94 nA | |
| Model code error over mismatch at the best trim code, every corner (project rows) | ±4 LSB | −3.03 to +2.91 LSB | tt, +180 nA |
| Window charge of a real DDPM window, trial codes 16 to 240, every corner (project row) | ±25 fC | −1.8 to +23.8 fC | ff_hot, code 128 |
| Threshold shift for a 20 mV VDDA step between reset and auto-zero (project row) | ±0.5 mV | −0.24 to +0.25 mV | ff_hot |
| Net step on INT from the release to the strobe, drawn integrator (project row) | ±0.3 mV | −0.12 to +0.00 mV | ss_cold |
| Analog power with the reference branch, tt, 0 nA | 4 µW | 3.21 µW | |
| Analog plus logic power, tt, 0 nA (stretch) | 12 µW | 8.24 µW (5.03 µW of sequencer) | |
| Phase margin, every loop | 60° | 67.6° to 117.0° | reset buffer with RST low, tt |
| Wake-up settling, reset buffer and comparator | 1000 ns | 224 to 976 ns | INT after a 0.8 V step, ss_cold |
| Model SNDR, 90 % sine, 4096 conversions | 43 dB (stretch 46 dB) | 47.9 to 48.3 dB | ss_cold |
| Model code − transistor code, tt | ±1 LSB | 0 at all five inputs | |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | |
| Sequencer setup and hold slack, 5 % derate | 0 ns | 8.87 ns, 0.15 ns | hold at the fast corner |
| Sequencer routing and DRC violations | 0 | 0 | |
| Trim step and span, comparator lag, ramp decisions and noise (project rows) | | met at every corner | |

That run took 1521 s on an otherwise idle 8-core machine, 1382 s of it in the rows of `signoff/stilmon.toml` and 20 s in its planted faults. An earlier clean-clone run of commit 86ec521 failed the stability row (the note on the stability bench with the VMID sample), with a comparator design run of two ngspice jobs beside it.

At ff_hot the code at 0 nA reads 129 (ideal 128). Three recorded attempts, the VMID sample, a larger auto-zero bias and the drawn integrator, did not bring it to 128 (see the note on the code at 0 nA at ff_hot). VDDA ripple of 10 mV peak from 30 kHz up still moves the code by up to 2 LSB, because the comparator's first stage follows VDDA between auto-zero and strobe. That stands in `signoff/pending` with the note on supply rejection.

Outside CI, `make crossings` on commit cc9a93a ran each block's shortest bench, the stability bench and the conversions on the extracted macro at the four corner crossings and at tt with the MIM high and low. Every code read within 1.2 LSB of the ideal, the comparator made no wrong decision, and the reset buffer's auto-zero loop kept 62.9° or more (see the note on the corner crossings). On the tree of commit 0e2eaec, before the cell's cure, the converter clipped to 255 and 0 at ±250 nA at tt and ff_hot and read +90 nA as 186 (ideal 185.6) right after either, as after a conversion at +90 nA (see the note on overrange). The overrange runs were not repeated.

Known weaknesses are kept in the design notes and in the datasheet's limitations: the code at 0 nA at ff_hot, the comparator's supply rejection above 30 kHz, the fill time of the VMID sample at ss_cold, the cell's current one clock after a swap, the 5 to 7 µs recovery of the cell's currents after OUT has sat at a rail, and the bias with no start-up aid.

## Sign-off

The project needs the `signoff` command, installed on the build machines, to judge what it builds. `signoff run signoff/stilmon.toml` runs every bench at the corners of `signoff/stilmon.limits.toml` (tt; ss, 1.62 V, 0 °C; ff, 1.98 V, 85 °C) and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts are still open the verdict is SIGNOFF OPEN, and `signoff/pending` lists each of them with its reason.

`signoff/stilmon.limits.toml` is a copy of the locked limits and must stay equal to them. `signoff/stilmon.toml` adds the benches, the block list with the layouts of the drawn blocks, the project's own rows (trim step and span, trimmed offset, window charge, comparator lag, ramp decisions and noise, the model's code error over mismatch, the threshold shift from a supply step, and every loop's phase margin at each corner with the supply and the temperature at both ends of their ranges) and five planted faults: three in the sequencer caught by the logic bench, one in the integrator's reservoir (netlist and layout) caught by the stability row, and one in the comparator's stage (netlist and stage layouts) that raises the noise the model takes for its decisions, caught by the comparator noise row. `signoff/stilmon_bias.toml`, `signoff/stilmon_cell.toml`, `signoff/stilmon_integ.toml` and `signoff/stilmon_comp.toml` check each drawn block on its own (the integrator's also its reset buffer cell), and `signoff/stilmon_macro.toml` the macro with its LEF and a wake-up row on its extraction: DRC, LVS, extraction and one row from its block bench at the three corners (the integrator's is the net step on INT from the release to the strobe). The cell's configuration also holds the planted layout fault.

## Building and testing

The test command is

```
make check
```

It lints the RTL with Verilator, runs the pytest suite of the measurement package, builds the co-simulation library with ngspice's vlnggen, writes the GDS of the drawn blocks with the layout scripts, and runs `signoff run` on every configuration in `signoff/`. `.ci/run` installs the Debian and Python packages that this uses and then runs the same command. ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, netgen, the SKY130 PDK under `$PDK_ROOT`, a Python with the klayout module named by `$PYTHON_EXE`, and `signoff` come with the build machine. `make plots` also needs matplotlib.

While designing, one bench runs at one corner with `make sim BENCH=conversion CORNER=tt AT=iin=90e-9` (or `signoff sim signoff/stilmon.toml BENCH --corner C`).

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, sizes explained beside the devices |
| `benches/` | ngspice decks, one a bench, the Icarus model and logic benches, and the configuration and script of the runs outside CI (`make crossings`, `make overrange`, `make model-records`) |
| `model/` | Real-number model of the analog core |
| `flow/` | The sequencer's Yosys and OpenROAD flow script, its configuration, constraints and timing report |
| `layout/` | klayout.db scripts of the drawn blocks, their shared device shapes, and the plot script |
| `rtl/` | Sequencer and its d_cosim wrapper |
| `stilmon/` | Python measurements on simulation runs (the conversion bench's code and power, the model's characterisation, spectrum and linearity, the datasheet plots) |
| `tests/` | pytest tests of the measurement package, planted faults |
| `signoff/` | Sign-off configuration, locked limits, pending list |
| `doc/` | Datasheet, design review table, design notes, recorded model tables (`doc/data/`) and plots (`doc/img/`, made by `make images` and `make plots`) |
