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

The sequencer is synthesisable SystemVerilog. In the transistor benches it runs inside ngspice through d_cosim with Verilator, and its outputs reach the analog blocks through sky130_fd_sc_hd buffers on the logic supply.

## Blocks

| Block | File | Function |
|---|---|---|
| stilmon_bias | `spice/stilmon_bias.spice` | Cascoded PMOS reference from IREF, low-voltage cascode gates, VMID = VDDA/2 from a symmetric stack, and VBN for the power-gated blocks |
| stilmon_cell | `spice/stilmon_cell.spice` | Cascoded up source and trimmed sink, always on, steered to OUT or dumped to a rail. Trim spans −8.5 % to +7.5 % in 16 steps, mid code 8 |
| stilmon_integ | `spice/stilmon_integ.spice` | 30 pF of MIM, reset switch, and a power-gated class-AB buffer that copies VMID to VRST |
| stilmon_comp | `spice/stilmon_comp.spice` | 1 pF coupling capacitor, two auto-zeroed current-limited gain stages, power gating, and a flip-flop that holds DOUT |
| stilmon | `spice/stilmon.spice` | Top level that wires the four blocks, with estimated wire loads |
| stilmon_seq | `rtl/stilmon_seq.sv` | Trial counter, DDPM steering on the bit-reversed window count, SAR register, CODE and VALID |

Each trial is 263 clocks. INT is reset to VRST for clocks 0 to 5, the window runs from the release of RST to the rising edge of LATCH (256 clocks, window clock 0 idle), the comparator auto-zeros on VRST in clocks 256 to 260 and reads INT in clock 261, and LATCH strobes it at clock 262. A conversion is 2104 clocks (526 µs), and VALID is high for one clock at the end of every conversion. The design notes in `doc/notes/` describe each block, and `doc/design_review.rst` lists the review findings and what covers them.

## Results

All figures below are from the schematic (no block is drawn yet) with estimated wire loads, and come from one run of `.ci/run` on a clean clone of commit 44c7577 (2026-12-23), whose `signoff run signoff/stilmon.toml` ended in SIGNOFF OPEN. None is extracted or from the model, because neither exists yet.

| Row | Limit | Result | Worst case |
|---|---|---|---|
| Code error at −180, −90, 0, 90, 180 nA, tt | ±2 LSB | −0.6 to +0.2 LSB (codes 13, 70, 128, 185, 243) | 90 nA |
| Code error at −180, 0, 180 nA, every corner | ±4 LSB | −0.8 to +0.2 LSB | ss_cold, −180 nA |
| Iup − Idn, 30 fixed-seed samples, tt, mean ± 3σ | ±12.5 nA | −7.83 to +6.37 nA | |
| Analog power with the reference branch, tt, 0 nA | 4 µW | 2.63 µW | |
| Phase margin, every loop | 60° | 66.1° to 104.8° | reset buffer with RST low, tt |
| Wake-up settling, reset buffer and comparator | 1000 ns | 409 to 933 ns | INT after a 0.8 V step, ss_cold |
| Trim step between adjacent codes (project row) | 0.5 % to 1.5 % | 1.05 % to 1.11 % | |
| Trim span against mid code (project row) | ≤ −7 % and ≥ +7 % | −8.44 % and +7.44 % | ss_cold |
| Model SNDR, model against transistors, logic rows | | not measured | model, logic bench and flow not built |

The conversion bench also prints VRST − VDDA/2 at the end of each reset, which was between −3.1 and −6.2 mV over the eleven conversions of that run, and the analog power, which was 2.12 to 3.38 µW over all of them (the row applies at tt and 0 nA only).

One transistor conversion at tt takes 8.8 minutes of one CPU (user time of `signoff sim signoff/stilmon.toml conversion --corner tt --at iin=0`, 530 s), against the project's budget of 5 minutes. In CI the eleven conversions run in two waves on 8 cores, and the whole `.ci/run` took 15.5 minutes in that run.

Open items are listed in `signoff/pending`: the real-number model and its two rows, the logic bench and the flow, the layouts of bias, cell and comparator, the datasheet, and three of the four planted faults. Known weaknesses of this first cut are kept in the design notes, chiefly that the cell takes 5 to 7 µs to recover its currents after OUT has sat at a rail, and that the bias has no start-up aid.

## Sign-off

The project needs the `signoff` command, installed on the build machines, to judge what it builds. `signoff run signoff/stilmon.toml` runs every bench at the corners of `signoff/stilmon.limits.toml` (tt; ss, 1.62 V, 0 °C; ff, 1.98 V, 85 °C) and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts are still open the verdict is SIGNOFF OPEN, and `signoff/pending` lists each of them with its reason.

`signoff/stilmon.limits.toml` is a copy of the locked limits and must stay equal to them. `signoff/stilmon.toml` adds the benches, the block list and the project's own rows (trim step and span at every corner).

## Building and testing

The test command is

```
make check
```

It lints the RTL with Verilator, runs the pytest suite (the sequencer testbench in Icarus and the measurement package), builds the co-simulation library with ngspice's vlnggen, and runs `signoff run` on every configuration in `signoff/`. `.ci/run` installs the Debian and Python packages that this uses and then runs the same command. ngspice 45, Verilator, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT` and `signoff` come with the build machine.

While designing, one bench runs at one corner with `make sim BENCH=conversion CORNER=tt AT=iin=90e-9` (or `signoff sim signoff/stilmon.toml BENCH --corner C`).

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, sizes explained beside the devices |
| `benches/` | ngspice decks, one a bench |
| `rtl/` | Sequencer and its d_cosim wrapper |
| `stilmon/` | Python measurements on simulation runs (the conversion bench's code and power) |
| `tests/` | pytest tests, the sequencer testbench, planted faults |
| `signoff/` | Sign-off configuration, locked limits, pending list |
| `doc/` | Design review table and design notes |
