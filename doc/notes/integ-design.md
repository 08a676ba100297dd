# Integrator and reset buffer

## Design

stilmon_integ holds the 30 pF integration capacitor, the reset switch between INT and VRST, and the power-gated buffer that copies VMID to VRST. It is split into three subcircuits so that a testbench can open the buffer loop with the real load around it, and the buffer is also a drawn cell of its own, so that the loop can be opened on its extraction (the note on the integrator layout).

| Subcircuit | Ports | Contents |
|---|---|---|
| stilmon_integ | VDDA VSSA VBN VMID RST BUF_EN INT VRST | the three parts below, VRST tied to the inverting input, and the VMID sample (switch, dummy and 1 pF on HELD) that the buffer follows |
| stilmon_integ_buffer | VDDA VSSA VBN VMID BUF_EN BOOST INM OUT | enable logic, bias, class-AB transconductor, 5.3 pF reservoir on OUT |
| stilmon_integ_switch | VDDA VSSA RST INT VRST RSTD DN | transmission gate (NMOS 128 um, PMOS 128 um), charge dummies, drivers, whose NMOS drive RSTD and dummy drive DN also gate the VMID sample |
| stilmon_integ_array | INT VSSA | 17 MIM units of 30 x 29 um, 29.9 pF at tt |

The buffer follows a copy of VMID that an nfet switch takes onto 1 pF while RST is high, not VMID itself, so the reset level of INT and the level that VRST is driven back to for the auto-zero come from one sample and a supply change within the trial cannot move the threshold (the note on supply rejection).

The buffer is a single-stage, load-compensated follower. The 32 pF on INT (and the reservoir when RST is low) sets the dominant pole, so no Miller capacitor is needed and the output stage does not need the milliamps of quiescent current that a two-stage amplifier would need to push its second pole above the crossover with 32 pF.

The output must be class AB. Slewing 32 pF by 0.5 V in a few hundred ns takes tens of uA, while the whole buffer may draw only about 9 uA when on. We use two flipped voltage followers (FVF):

- The sink side FVF has its follower gate on VMID and holds its source node SA at a fixed level. Three input units with their gates on INM share SA, so their current grows exponentially as VRST rises above VMID. Two mirrors turn it into a sink current at OUT with a ratio of 20.
- The source side FVF has its follower on INM, so its source node SB tracks VRST. Three units gated by VMID share SB, and their current grows as VRST falls below VMID. One PMOS mirror with a ratio of 10 sources it into OUT.

At balance both output devices carry the same current, and in weak inversion the balance point does not depend on the current level. The small-signal transconductance is 2 I_out/(n U_T), which gives a closed-loop output resistance of about 2.7 kOhm at typical. The FVF shunt devices sink whatever the input units draw, so the output current during a step is limited only by headroom and reaches several tens of uA.

RST doubles as BOOST. While INT hangs on VRST the VBN mirror draws 280 nA from the PMOS feed diode, and with RST low only 60 nA. The buffer then draws 13.1 uA in reset and 3.0 uA while it drives only the comparator plate (tt), which keeps the average under budget and also keeps the auto-zero loop slow enough for the reservoir to compensate it.

### Power gating

The VBN mirror is switched at its drain. When BUF_EN falls, PB is released by a weak pull-up, so the FVF feeds fade over some tens of ns while the loop still holds VRST. About 50 ns later OFFD rises (a starved inverter into 40 fF) and cuts everything at once: the shunt sources open, which lets SA and SB float up and turns the input units off, and the mirror gates are clamped. VRST is left floating on the reservoir. A 20 fF capacitor from ENB throws PB most of the way to its level at wake-up.

The input units are small (1 x 0.5 um) because their gate charge changes with SA and SB at every wake-up and comes out of VMID. The VMID source in stilmon_bias has 1.6 pF of decoupling and recovers in about 1 us, so any charge taken from it shows up as a slow tail on VRST. A shorted NMOS gated by EN puts back about 1 fC on the same edge.

### Reset switch

At ss and 1.62 V the PMOS is nearly off at mid-rail and the NMOS has about 0.1 V of overdrive, so the NMOS width sets both the settling of INT and the output resistance. Shorted dummies on INT cancel the charge of the main devices when RST falls. Their gates switch one inverter after the main gates so that they take charge only from INT. The PMOS dummy is 3/4 of the main width, because the main PMOS turns off early in the RSTB edge and dumps most of its channel charge into INT.

The PMOS is as wide as the NMOS so that the junction leakage of the two nearly cancels on INT at 85 C.

## Results

Figures from `signoff sim signoff/stilmon.toml BENCH --corner C --schematic` on commit cc9a93a, with stilmon_bias supplying VBN and VMID (IREF 200 nA with 100 GOhm), INT loaded by the sensor model (2 pF, 100 MOhm to VDD/2, 200 nA) and the comparator plate modelled as 0.5 pF of MIM behind its switch. The figures of the drawn block are in the note on the integrator layout.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| INT settling, +0.5 V step (ns) | 562 | 841 | 458 | 1000 |
| INT settling, -0.5 V step (ns) | 533 | 720 | 510 | 1000 |
| INT settling, +0.8 V step (ns) | 579 | 866 | 472 | 1000 |
| INT settling, -0.8 V step (ns) | 559 | 801 | 524 | 1000 |
| VRST settling, RST low, 50 mV start (ns) | 292 | 372 | 206 | 1000 |
| Phase margin, reset (deg) | 88.4 | 94.1 | 87.3 | 60 |
| Phase margin, auto-zero (deg) | 72.4 | 76.6 | 74.1 | 60 |
| Crossover, reset / auto-zero (MHz) | 1.65 / 2.58 | 1.44 / 1.97 | 1.84 / 2.93 | |
| VRST - VDDA/2 (mV) | -2.9 | -2.6 | -4.1 | 20 typ, 30 corners |
| Output resistance at INT (kOhm) | 2.52 | 2.94 | 2.50 | 5 |
| Current in reset / auto-zero (uA) | 13.1 / 3.0 | 12.1 / 2.3 | 14.8 / 4.6 | |
| Average current, one trial (nA) | 375 | 341 | 509 | 400 |
| Current with BUF_EN low (nA) | 0.08 | 0.08 | 0.45 | |
| VRST move 2 ns after BUF_EN falls (mV) | -0.012 | -0.013 | 0.011 | |
| INT step at RST release (mV) | -0.20 | -0.18 | -0.05 | |
| VRST drift with BUF_EN low, clocks 7 to 256 (mV) | -0.06 | -0.02 | -1.32 | |
| INT drift, 64 us hold, switch open (mV) | 0.005 | 0.005 | 0.058 | 0.3 |
| VBN kick at wake-up / recovery to 1 mV (mV / ns) | 13 / 47 | 11 / 44 | 16 / 55 | 100 ns |

The average current at ff_hot misses the 400 nA budget by 27%, and at ff, 0 C, 1.98 V by 10%. Short-channel effects at ff raise the FVF ratio and both output mirror ratios, so the buffer draws 13% more in reset than at tt and, with the VMID recovery still under way, 52% more in auto-zero. Longer input and mirror devices would cut this at the cost of phase margin and VMID charge. The budget is the plan's; the analog power row at tt holds.

The crossings of the specification's ranges were run with `--at` on the same benches and commit.

| Crossing | Worst INT settling (ns) | VRST settling (ns) | Phase margin, worst (deg) | VRST - VDDA/2 (mV) | Output resistance (kOhm) | Average current (nA) | INT drift (mV) |
|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.62 V | 622 | 285 | 71.2 | -2.8 | 3.01 | 396 | 0.062 |
| ss, 0 C, 1.98 V | 554 | 277 | 73.6 | -3.1 | 2.20 | 381 | 0.006 |
| ss, 85 C, 1.62 V | 836 | 299 | 76.0 | -2.2 | 3.06 | 413 | 0.045 |
| ff, 0 C, 1.98 V | 425 | 279 | 68.9 | -3.6 | 2.17 | 441 | 0.006 |

The benches take the capacitor corner from the process corner, so the MIM corners at tt are run on the drawn block only (the note on the corner crossings).

A 20-sample mismatch run at tt (ngspice directly, MC_MM_SWITCH=1, seeds 1 to 20, stand-in VBN and VMID) gave VRST - VDDA/2 of -5.5 mV mean and 8.9 mV sigma, from -19.9 to +10.4 mV. The single-unit mirror diodes and the 1 x 1 um PMOS feeds dominate. Through the sensor's 100 MOhm, 30 mV is 0.3 nA, 0.2 LSB.

## Open points

- Average current at ff_hot and at ff, 0 C, 1.98 V, as above.
- VRST offset with mismatch can exceed 20 mV at three sigma.
- The settling at ss_cold depends on the VMID source: with the bench stand-in (1 MOhm, 5 fF) the VMID kick recovers in tens of ns, while the stilmon_bias stack recovers in about 1 us. A change of the VMID decoupling or stack current moves these figures.
- The comparator plate is modelled as 0.5 pF. The reservoir compensates the auto-zero loop, so a smaller plate lowers the margin.
