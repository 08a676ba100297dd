# Buffer current

- Seen: 810 nA average in integ_reset at ss_cold for an early sizing, and 420 to 460 nA at tt for several later ones.
- Cause: ratioed devices of unequal width (2 um against 6 um, 1 um against 2 um) gave mirror and FVF ratios up to 80% above their design value, and the reset drivers and wake-up cross-conduction add about 3 pC a trial.
- Fix: every ratio is made of repeated units, the auto-zero bias was cut to 60 nA, and the VMID kick compensation reduced the wake-up cross-conduction (416 to 385 nA at tt). The average is 370 nA at tt and 310 nA at ss_cold.

- Still open: 484 nA at ff_hot and 410 nA at ff, 0 C, 1.98 V. The FVF ratio rises from 1.15 at tt to 1.31 there, because the input units see 0.7 V more drain voltage than their followers, and the short output mirrors gain in the same way.
