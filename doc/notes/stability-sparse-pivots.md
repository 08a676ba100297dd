# Stability bench: Sparse pivots

**What failed.** With the reset buffer's parallel units entered as single devices with `m`, the stability bench at tt gave the first comparator stage loop a unity-gain frequency of 3.33 MHz and 100.0° of margin, against 3.58 MHz and 98.2° before. That loop does not contain the reset buffer. A dump of its loop gain was ragged from 10 kHz up: 1.50 at 3.16 MHz where it had been 1.13, and 3.6 at 10 GHz where it had been 0.0015.

**Cause.** Sparse 1.3 ordered the smaller matrix differently and lost precision beside the loop breaks, which put 1 MH in series and inject through 1 F. Under KLU the bench gives the same figures with and without the merge, equal to the Sparse figures before it, at tt, ss_cold and ff_hot. The reset and auto-zero loops moved by less than 0.01° under Sparse.

**Fix.** The bench runs KLU. The reservoir_units fault still fails it, with 45.3° in the auto-zero loop at tt. The figures come from `signoff sim CONFIG stability --corner CORNER` on copies of signoff/stilmon.toml that name copies of spice/ and of the bench.
