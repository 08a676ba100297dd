# Runs at the corner crossings

The locked corners pair slow process with low supply and cold, and fast process with high supply and hot. Before the corners count as closed, each block's shortest bench and the whole conversion are run once outside CI at the four crossings that the specification's ranges allow, and the wake-up, the stability bench and a conversion at tt with the MIM capacitors at their high and low corners. `make crossings` (`benches/outside_ci.sh crossings`, configuration `benches/outside_ci.toml`) runs one `signoff sim` a run on the extracted blocks and, for the converter benches, the extracted macro with its straps, with the kit buffers from their layouts. The kit moves resistors with capacitors, so the MIM corners also set the resistors high or low. The only kit resistor in the core is the short metal link in the bias.

The tables below come from one `make crossings` on commit cc9a93a, from 16:50 to 17:53 UTC on 2026-12-25, five runs at a time, with three conversions of the ripple runs (one thread each) on the machine beside them. All 42 runs finished. The reported code is the second conversion, since the first after reset raises no VALID.

## Blocks

| Bench | ff, 85 C, 1.62 V | ss, 0 C, 1.98 V | ss, 85 C, 1.62 V | ff, 0 C, 1.98 V |
|---|---|---|---|---|
| bias_dc: VBN current, bias supply, settling | 100.21 nA, 508 nA, 14.5 us | 100.22 nA, 513 nA, 10.5 us | 100.21 nA, 505 nA, 16.4 us | 100.22 nA, 515 nA, 9.5 us |
| cell_trim: smallest and largest step, span | 1.069 to 1.116 %, −8.64 / +7.63 % | 1.049 to 1.075 %, −8.43 / +7.43 % | 1.027 to 1.077 %, −8.36 / +7.37 % | 1.087 to 1.120 %, −8.73 / +7.72 % |
| integ_wakeup: VRST settled, slowest settling | 532 ns, 656 ns | 545 ns, 583 ns | 521 ns, 844 ns | 477 ns, 477 ns |
| comp_wakeup: settling | 298 ns | 275 ns | 423 ns | 204 ns |
| comp_decision: offset, rising and falling lag, ramp errors | −0.21 mV, 0.275 / 0.300 clock, 0 | −0.28 mV, 0.242 / 0.244 clock, 0 | −0.12 mV, 0.315 / 0.326 clock, 0 | −0.36 mV, 0.219 / 0.223 clock, 0 |
| stability: reset buffer, auto-zero and reset state | 65.3°, 86.9° | 68.3°, 87.4° | 70.8°, 89.1° | 62.9°, 85.9° |

No decision of the decision bench's fixed cases was wrong at any crossing, and no ramp case either. The stability bench opens the reset buffer's loop on its extracted cell (the note on the buffer's wiring), and the project row `stability_supply_temperature` runs the same points in CI.

## Conversions

| Input | ff, 85 C, 1.62 V | ss, 0 C, 1.98 V | ss, 85 C, 1.62 V | ff, 0 C, 1.98 V |
|---|---|---|---|---|
| −180 nA (ideal 12.8) | 13 | 13 | 13 | 13 |
| 0 nA (ideal 128) | 128 | 128 | 128 | 128 |
| +180 nA (ideal 243.2) | 243 | 244 | 244 | 242 |
| Analog power at 0 nA | 2.83 uW | 3.80 uW | 2.89 uW | 3.71 uW |

Every code is within 1.2 LSB of the ideal, against ±4 LSB at the locked corners.

## MIM corners

| Run | MIM high | MIM low |
|---|---|---|
| wakeup: slowest settling over its cases (limit 1000 ns) | 686 ns | 563 ns |
| stability: reset buffer, auto-zero and reset state | 69.0°, 87.7° | 64.4°, 86.7° |
| conversion at 0 nA (ideal 128), analog power | 128, 3.26 uW | 128, 3.28 uW |

## The miss at ss, 85 C and 1.62 V, and its mend

The first pass found the comparator's falling ramp case decided wrongly at ss, 85 C and 1.62 V (falling lag 0.368 clock, where the case flips above 0.357). The first stage's sink is now 24 um instead of 16 um, and the falling lag there is 0.329 clock; see Comparator: falling lag at ss, 85 C and 1.62 V. The project row `comp_ramp_errors_temperature` runs the decision bench at each locked corner with the temperature at 0 C and 85 C, so two of the four crossings (ss at 85 C with 1.62 V, ff at 0 C with 1.98 V) stay in CI.

The decision bench still prints VBN 5.4 mV off its quiet level 100 ns after the comparator's enable falls at ss, 85 C and 1.62 V (0.04 to 0.11 mV at the other crossings). That is the stand-in diode of the bench recovering from the hold capacitors' reconnection; a copy of the bench with a longer pause between its trials gave the same lag, so it does not reach the decision.

## First pass

The first pass ran on commit 7882fe6, with the 16 um first stage and the clock's sharp falling edge. Its bias and cell figures were the same as above to the digits shown. The comparator settled in 376, 333, 505 and 255 ns, with offsets of −0.21, −0.25, −0.09 and −0.35 mV and lags of 0.342, 0.293, 0.368 and 0.275 clock (in the order of the columns above), and one ramp error at ss, 85 C and 1.62 V. Its conversions read 13, 127 and 243 at ff, 85 C and 1.62 V, 13, 127 and 244 at ss, 0 C and 1.98 V, 13 and 244 at ss, 85 C and 1.62 V, and 13 and 127 at ff, 0 C and 1.98 V; the others, and the MIM-low wake-up and the MIM conversions, were stopped before they finished to leave the machine to a CI run. The MIM-high wake-up settled within 675 ns.
