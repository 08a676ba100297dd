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

RESULTS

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
