# Runs at the corner crossings

The locked corners pair slow process with low supply and cold, and fast process with high supply and hot. Before the corners count as closed, each block's shortest bench and the whole conversion are run once outside CI at the four crossings that the specification's ranges allow, and the wake-up and a conversion at tt with the MIM capacitors at their high and low corners. These runs use the extracted bias, cell and comparator, with `make crossings` (`benches/outside_ci.sh crossings`, configuration `benches/outside_ci.toml`), one `signoff sim` a run, on the tree of commit 7882fe6, with the kit buffers of the benches simulated from their netlists. The kit moves resistors with capacitors, so the MIM corners also set the resistors high or low. The only kit resistor in the core is the short metal link in the bias.

## Blocks

| Bench | ff, 85 C, 1.62 V | ss, 0 C, 1.98 V | ss, 85 C, 1.62 V | ff, 0 C, 1.98 V |
|---|---|---|---|---|
| bias_dc: VBN current, bias supply, settling | 100.21 nA, 508 nA, 14.5 us | 100.22 nA, 513 nA, 10.5 us | 100.21 nA, 505 nA, 16.4 us | 100.22 nA, 515 nA, 9.5 us |
| cell_trim: smallest and largest step, span | 1.070 to 1.116 %, −8.64 / +7.63 % | 1.049 to 1.075 %, −8.43 / +7.42 % | 1.027 to 1.077 %, −8.36 / +7.37 % | 1.087 to 1.120 %, −8.73 / +7.72 % |
| integ_wakeup: VRST settled, slowest settling | 346 ns, 660 ns | 218 ns, 582 ns | 326 ns, 873 ns | 276 ns, 430 ns |
| comp_wakeup: settling | 376 ns | 333 ns | 505 ns | 255 ns |
| comp_decision: offset, lag, ramp errors | −0.21 mV, 0.342 clock, 0 | −0.25 mV, 0.293 clock, 0 | −0.09 mV, 0.368 clock, **1** | −0.35 mV, 0.275 clock, 0 |

No decision of the decision bench's fixed cases was wrong at any crossing.

## Conversions

| Input | ff, 85 C, 1.62 V | ss, 0 C, 1.98 V | ss, 85 C, 1.62 V | ff, 0 C, 1.98 V |
|---|---|---|---|---|
| −180 nA (ideal 12.8) | 13 | 13 | 13 | 13 |
| 0 nA (ideal 128) | 127 | 127 | not finished | 127 |
| +180 nA (ideal 243.2) | 243 | 244 | 244 | not finished |

The conversion at 0 nA at ss, 85 C and 1.62 V hit signoff's time limit of the bench (then 20 minutes) while the machine ran twelve simulations on eight cores. Its repeat with a 40-minute limit, and the conversion at +180 nA at ff, 0 C and 1.98 V, were stopped before they finished to leave the machine to the clean-clone CI run, and were not run again in this session.

## MIM corners

The whole wake-up bench at tt with the MIM high settled within 675 ns at worst (387 to 675 ns over its cases), against 607 ns at nominal MIM in the same release of the core and the limit of 1000 ns. The wake-up with the MIM low and the conversions at 0 nA with the MIM high and low were started after the crossings and stopped before they finished, for the same reason, so they are not recorded here.

## The miss at ss, 85 C and 1.62 V

The comparator decides the falling ramp case wrongly there. That case starts 0.9 mV above the trip point when AZ falls and ends 0.5 mV below it at the strobe, so it flips for any lag above 0.357 clock, and the lag found by bisection was 0.368 clock. The same bench shows why the comparator is slower there than at the locked corners: VBN, which the stages mirror at 100 nA/um, is still 6.4 mV off its level 100 ns after the comparator's enable (0.03 to 0.11 mV at the other three crossings), so the stages run on less current while they decide. The conversions at that crossing were not affected at ±180 nA, where the input still integrates during the decision.

The case is kept as a project row, `comp_ramp_errors_temperature`, which runs the decision bench at each locked corner with the temperature at 0 C and 85 C, so that two of the four crossings are in CI. At tt and ff_hot it gave no wrong decision at either temperature (lags 0.27 to 0.35 clock). The row is listed in `signoff/pending` until the bias holds VBN through the comparator's enable at that corner or the stages are made faster there. Widening the latch input stage further is not the way: at 36 um its trip point moved the offset to −1.2 mV at ss_cold.
