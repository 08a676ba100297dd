# Overrange

A leakage replica can run past full scale when the core is hot, so the converter must clip without wrapping, and the next conversion must read correctly once the input is back in range. A large positive input drives INT towards VDDA in the first trials, where the up source is the first to lose compliance, and a large negative one drives it towards VSSA, where the sink does. After OUT has sat at a rail the cell takes 5 to 7 us to recover its currents (see Cell rail recovery).

These runs were made outside CI with `make overrange` (`benches/outside_ci.sh overrange`, configuration `benches/outside_ci.toml`) on the extracted bias, cell and comparator of commit 0e2eaec (2026-12-24). The conversions at ±250 nA use the conversion bench. The bench `overrange` is the conversion bench with `conversions=2`: it runs two conversions back to back, steps the input from `iin_before` to `iin` at the end of the first (576 us), and its figures are those of the second conversion. (Until commit 83ec8c5 it was a copy of the conversion bench in its own deck; the merged deck, run again at tt for +90 nA after −250 nA, gave the same code and power.)

| Case | tt | ff_hot |
|---|---|---|
| +250 nA (above full scale) | 255 | 255 |
| −250 nA (below full scale) | 0 | 0 |
| +90 nA after a conversion at −250 nA (ideal 185.6) | 186 | 186 |
| +90 nA after a conversion at +250 nA (ideal 185.6) | 186 | 186 |
| +90 nA after a conversion at +90 nA (control, ideal 185.6) | 186 | not run |
| +90 nA from a cold start (conversion bench) | 185 | not run |

The converter clips to 255 and 0 without wrapping at both corners. After a conversion at either end of the overrange, +90 nA reads 186, 0.4 LSB above the ideal, where the conversion bench reads 185 from a cold start (0.6 LSB below). The control, the same bench with +90 nA in both conversions (`signoff sim benches/outside_ci.toml overrange --corner tt --at iin=90e-9 --at iin_before=90e-9`), also reads 186, so the one-code difference comes from the second conversion's start and not from the overrange: neither the up source's time at the upper rail nor the sink's at the lower one leaves anything behind for the next conversion. The residue of that conversion sits near a code boundary (ideal 185.6), where a fraction of an LSB moves the code.

An earlier pass on commit 7882fe6 gave 255 and 0 at tt, 255 at ff_hot, and 185 at tt for +90 nA after −250 nA; its other runs were stopped before they finished to leave the machine to a CI run.
