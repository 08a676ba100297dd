# Comparator: leakage at ff and 85 °C

**What failed.** The first decision run at ff_hot drew 430 nA on average over a trial, against about 60 nA at tt.

**Cause.** Every minimum-length pfet_01v8 that was off in the logic and in the latch leaked about 37 nA (W = 0.84 µm) at ff, 1.98 V and 85 °C. An operating point with EN low showed 380 nA in total.

**Fix.** All logic and latch pfets use L = 0.5 µm, and the stage headers too. The static current with EN low at ff_hot dropped to 0.3 nA.

**Second failure.** With a transmission gate as the auto-zero switch, the open switch leaked 4.6 nA at ff_hot with the stage output at a rail, which is 2.2 mV of drift on 1 pF over 500 ns. The held level stays below 1.1 V at every corner, so the switch is now a single nfet with L = 0.3 µm, which leaks 14 pA there (0.007 mV).
