# Comparator: auto-zero switch charge

**What failed.** After the bias was held, the offset was −0.65 mV at tt and −0.74 mV at ss_cold, and the +0.5 mV trial at ss_cold was decided wrongly.

**Cause.** Both auto-zero switches open at once. The charge that the first switch leaves on OUT1 passes through the interstage capacitor and adds to the charge that the second switch leaves on HOLD2, and the second stage ran towards its rail before the input could pull it back. The dummies were driven by the complement of the switch gate, which changes one gate delay before the main gate, so each dummy took its charge while the main device was still on.

**Fix.** The dummies sit on both sides of each switch and are driven one gate delay after the main gate, so they turn on only once the main device is off. The switch became a single nfet (see the leakage note), which also removed the uncancelled pfet channel charge. The offset is now 0.20 mV at tt, 0.20 mV at ss_cold and 0.09 mV at ff_hot.
