# Comparator (stilmon_comp)

## Design

The comparator reads the sign of INT − VRST once a trial. A 1 pF MIM coupling capacitor has its top plate on the first stage input (HOLD1) and its bottom plate (PLATE) switched between REF and IN. Two gain stages follow, each a pfet_01v8 common-source stage whose pull-down is an nfet_01v8 sink mirrored from VBN at L = 2 µm, so the stage current and gm are set by the bias and not by the thresholds. Each stage is auto-zeroed by an nfet switch from its output to its input, and the second stage is coupled to the first through 160 fF. A third stage of the same kind drives a static master-slave flip-flop clocked by LATCH. The flip-flop and its output inverter are always powered and hold DOUT while EN is low.

| Port | Function |
|---|---|
| VDDA, VSSA | supply |
| VBN | bias gate from stilmon_bias, sampled while EN is low |
| IN | INT, read after AZ falls |
| REF | VRST, the plate rests on it whenever IN is not read |
| EN | powers the stages |
| AZ | closes the auto-zero switches |
| LATCH | rising edge samples the decision |
| DOUT | 1 when IN > REF, held until the next rising edge of LATCH |

### Switch order

Local delays of a few ns order the switches inside the block.

- AZ rising: IN opens, REF closes, then the auto-zero switches close.
- AZ falling: the auto-zero switches open, then REF opens, then IN closes.
- EN low: the plate rests on REF, so the coupling capacitor never loads INT during the window and waking up does not disturb INT.

### Held stage bias

Each stage sink gate (VB1, VB2, VB3) is refreshed from VBN while EN is low and held on its own MIM capacitor (1 pF, 0.5 pF, 0.2 pF) while the comparator runs. Any kick on VBN after auto-zero, from this block or from the reset buffer that switches off at the same edge, therefore cannot move a stage current. A 1% change of the first stage current between auto-zero and the strobe is about 0.6 mV at the input, so this matters more than any other single choice in the block. The refresh gate falls over tens of ns so that the switch charge goes to the hold capacitors and not to VBN.

### Power gating

The stages are gated by a pfet header at the top of each stage, and the VBN-side devices are never switched at their gates. With EN low the outputs sit at VSSA and only leakage flows. All logic pfets use L = 0.5 µm because a minimum-length pfet_01v8 leaks about 40 nA/µm at ff and 85 °C.

## Results

Schematic with wire and bottom-plate estimates. VBN is made in each testbench by 100 nA into a diode-connected nfet_01v8 (W = 1 µm, L = 2 µm), REF comes from VDDA/2 through 2 kΩ that opens with the buffer, and IN is 32 pF. Noise is an estimate from .noise and kT/C.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| decision_errors (±1, ±0.5 mV, ±0.8 V) | 0 | 0 | 0 | 0 |
| offset_mv | 0.20 | 0.20 | 0.09 | 0.5 tt, 1 corners |
| kickback_mv (±1 and ±0.5 mV trials) | 0.015 | 0.024 | 0.019 | 0.3 |
| kickback_large_mv (±0.8 V, plate charge sharing) | 1.85 | 1.87 | 1.84 | none |
| iavg_na (263-clock trial) | 62 | 66 | 59 | about 100 |
| ion_ua (EN high) | 1.93 | 2.09 | 1.80 | 3 |
| hold_drift_mv (85 °C, 500 ns, output at a rail) | 0.003 | 0.002 | 0.007 | 0.2 |
| settle_ns | 549 | 724 | 585 | 1000 |
| phase_margin_deg, stage 1 / stage 2 | 94 / 97 | 105 / 100 | 91 / 100 | 60 |
| noise_uv_rms (estimate) | 330 | 329 | 376 | 500 |
| vbn_100ns_mv (VBN 100 ns after an EN edge) | 0.87 | 3.1 | 1.2 | recovered in 100 ns |

The crossings were run once with the decision and wake-up benches, and stability and noise: ff 85 °C 1.62 V, ss 0 °C 1.98 V, ss 85 °C 1.62 V and ff 0 °C 1.98 V. All decisions were correct, the offset was at most 0.39 mV (ss 85 °C 1.62 V), settling at most 751 ns, phase margin at least 92° and noise at most 399 µV.

The kickback of the 0.8 V trials is the charge that the plate shares with INT when it moves from REF to IN. It only ever strengthens the decision, and INT is reset before the next trial.

## Open points

- The offset is simulated without mismatch. The switch dummies cancel channel charge only as well as the devices match, and no mismatch run has been made on this block.
- VBN takes up to 3.1 mV at ss_cold 100 ns after EN falls, when the refresh switches reconnect the hold capacitors. The testbench VBN node is a single diode, so the real node, loaded by the reset buffer mirror, will move less but recover more slowly.
- The plate switches are wide transmission gates because both devices sit near threshold at mid-rail at ss and 1.62 V. Their resistance there is still about 80 kΩ, which sets the first-trial wake-up at ss_cold (724 ns).
- The first stage is referenced to VDDA, so a VDDA step between auto-zero and the strobe appears almost one to one at the input.
- The noise figure integrates the input-referred density from 100 kHz to 20 MHz. It is an estimate, since ngspice has no periodic noise analysis.
