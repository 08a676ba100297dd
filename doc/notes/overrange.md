# Overrange

A leakage replica can run past full scale when the core is hot, so the converter must clip without wrapping, and the next conversion must read correctly once the input is back in range. A large positive input drives INT towards VDDA in the first trials, where the up source is the first to lose compliance, and a large negative one drives it towards VSSA, where the sink does. After OUT has sat at a rail the cell takes 5 to 7 us to recover its currents (see Cell rail recovery).

These runs were made outside CI with `make overrange` (`benches/outside_ci.sh overrange`, configuration `benches/outside_ci.toml`) on the extracted bias, cell and comparator of commit 7882fe6. The conversions at ±250 nA use the conversion bench. The bench `overrange` runs two conversions back to back and steps the input at the end of the first (576 us), and its figures are those of the second conversion.

| Case | tt | ff_hot |
|---|---|---|
| +250 nA (above full scale) | 255 | 255 |
| −250 nA (below full scale) | 0 | not finished |
| +90 nA after a conversion at −250 nA (ideal 185.6) | 185 | not finished |
| +90 nA after a conversion at +250 nA (ideal 185.6) | not finished | not finished |

The converter clips to 255 and 0 without wrapping at tt, and to 255 at ff_hot. At tt, +90 nA right after a conversion at −250 nA reads 185, the same code as from a cold start on the extracted core (185, ideal 185.6), so the sink's time at the lower rail during the −250 nA conversion leaves nothing behind for the next one.

The other runs were started and stopped before they finished, to leave the machine to the clean-clone CI run, and were not run again in this session: the conversion at −250 nA at ff_hot, and +90 nA after +250 nA at both corners and after −250 nA at ff_hot. The case after +250 nA, in which the up source is the one that has sat at its limit, is therefore still open.
