# Runs at the corner crossings

The locked corners pair slow process with low supply and cold, and fast process with high supply and hot. Before the corners count as closed, each block's shortest bench and the whole conversion are run once outside CI at the four crossings that the specification's ranges allow, and the wake-up and a conversion at tt with the MIM capacitors at their high and low corners. These runs use the extracted bias, cell and comparator, with `make crossings` (`benches/outside_ci.sh crossings`, configuration `benches/outside_ci.toml`), one `signoff sim` a run, with the kit buffers of the benches simulated from their netlists. The kit moves resistors with capacitors, so the MIM corners also set the resistors high or low. The only kit resistor in the core is the short metal link in the bias.

The tables below come from one `make crossings` on the tree of commit 0e2eaec (2026-12-24), which has the comparator's 24 um first stage and the conversion bench's slow falling clock edge. An earlier pass on commit 7882fe6 is summarised at the end.

## Blocks

| Bench | ff, 85 C, 1.62 V | ss, 0 C, 1.98 V | ss, 85 C, 1.62 V | ff, 0 C, 1.98 V |
|---|---|---|---|---|
| bias_dc: VBN current, bias supply, settling | 100.21 nA, 508 nA, 14.5 us | 100.22 nA, 513 nA, 10.5 us | 100.21 nA, 505 nA, 16.4 us | 100.22 nA, 515 nA, 9.5 us |
| cell_trim: smallest and largest step, span | 1.070 to 1.116 %, −8.64 / +7.63 % | 1.049 to 1.075 %, −8.43 / +7.42 % | 1.027 to 1.077 %, −8.36 / +7.37 % | 1.087 to 1.120 %, −8.73 / +7.72 % |
| integ_wakeup: VRST settled, slowest settling | 346 ns, 660 ns | 218 ns, 582 ns | 326 ns, 873 ns | 276 ns, 430 ns |
| comp_wakeup: settling | 298 ns | 275 ns | 423 ns | 204 ns |
| comp_decision: offset, rising and falling lag, ramp errors | −0.13 mV, 0.285 / 0.291 clock, 0 | −0.17 mV, 0.241 / 0.242 clock, 0 | −0.02 mV, 0.302 / 0.329 clock, 0 | −0.25 mV, 0.217 / 0.220 clock, 0 |

No decision of the decision bench's fixed cases was wrong at any crossing, and no ramp case either.

## Conversions

| Input | ff, 85 C, 1.62 V | ss, 0 C, 1.98 V | ss, 85 C, 1.62 V | ff, 0 C, 1.98 V |
|---|---|---|---|---|
| −180 nA (ideal 12.8) | 13 | 13 | 13 | 13 |
| 0 nA (ideal 128) | 127 | 128 | 128 | 127 |
| +180 nA (ideal 243.2) | 243 | 244 | 244 | 243 |
| Analog power at 0 nA | 2.80 uW | 3.76 uW | 2.85 uW | 3.62 uW |

Every code is within 1 LSB of the ideal, against ±4 LSB at the locked corners.

## MIM corners

| Run | MIM high | MIM low |
|---|---|---|
| wakeup: slowest settling over its cases (limit 1000 ns) | 676 ns | 544 ns |
| conversion at 0 nA (ideal 128), analog power | 127, 3.19 uW | 127, 3.22 uW |

## The miss at ss, 85 C and 1.62 V, and its mend

The first pass found the comparator's falling ramp case decided wrongly at ss, 85 C and 1.62 V (falling lag 0.368 clock, where the case flips above 0.357). The first stage's sink is now 24 um instead of 16 um, and the falling lag there is 0.329 clock; see Comparator: falling lag at ss, 85 C and 1.62 V. The project row `comp_ramp_errors_temperature` runs the decision bench at each locked corner with the temperature at 0 C and 85 C, so two of the four crossings (ss at 85 C with 1.62 V, ff at 0 C with 1.98 V) stay in CI.

The decision bench still prints VBN 5.1 mV off its quiet level 100 ns after the comparator's enable falls at ss, 85 C and 1.62 V (0.04 to 0.10 mV at the other crossings). That is the stand-in diode of the bench recovering from the hold capacitors' reconnection; a copy of the bench with a longer pause between its trials gave the same lag, so it does not reach the decision.

## First pass

The first pass ran on commit 7882fe6, with the 16 um first stage and the clock's sharp falling edge. Its bias, cell and integrator figures were the same as above to the digits shown. The comparator settled in 376, 333, 505 and 255 ns, with offsets of −0.21, −0.25, −0.09 and −0.35 mV and lags of 0.342, 0.293, 0.368 and 0.275 clock (in the order of the columns above), and one ramp error at ss, 85 C and 1.62 V. Its conversions read 13, 127 and 243 at ff, 85 C and 1.62 V, 13, 127 and 244 at ss, 0 C and 1.98 V, 13 and 244 at ss, 85 C and 1.62 V, and 13 and 127 at ff, 0 C and 1.98 V; the others, and the MIM-low wake-up and the MIM conversions, were stopped before they finished to leave the machine to a CI run. The MIM-high wake-up settled within 675 ns.

## On the extracted macro

One `make crossings` on commit cad888a (08:31 to 08:45 UTC on 2026-12-25, eight runs at a time, nothing else on the machine), with the converter benches on the extracted macro, the blocks extracted and the kit buffers from their layouts. All 36 runs finished. The reported code is the second conversion, since the first after reset raises no VALID.

| Corner | −180 nA (ideal 12.8) | 0 nA (128) | +180 nA (243.2) | Analog power at 0 nA |
|---|---|---|---|---|
| ff, 85 C, 1.62 V | 13 | 128 | 243 | 2.78 µW |
| ss, 0 C, 1.98 V | 13 | 128 | 244 | 3.72 µW |
| ss, 85 C, 1.62 V | 13 | 128 | 244 | 2.83 µW |
| ff, 0 C, 1.98 V | 13 | 128 | 243 | 3.65 µW |
| tt, MIM high / MIM low | | 128 / 128 | | 3.20 / 3.22 µW |

Every code is within 0.8 LSB of the ideal (within 1 LSB on the leaves at commit 0e2eaec). A figure-by-figure comparison with that run, which the plan asks for where a figure moves by more than 0.3 LSB or 5 % of its margin, was not made. The comparator made no wrong decision (decision_errors 0 at each crossing), its settling after enable was 204 to 423 ns, the integrator's wake-up 424 to 886 ns (ss, 85 C, 1.62 V the longest), and the whole wake-up bench at the MIM corners 468 to 727 ns, against 1000 ns.
