# Comparator: plate switch resistance at ss

**What failed.** The wake-up bench at ss_cold gave 1191 ns for the first trial after power-up, and the first +1 mV trial of the decision bench was decided wrongly there.

**Cause.** The plate switches were transmission gates with W = 1 µm nfet and 2 µm pfet. At ss, 1.62 V and 0 °C both devices sit near threshold with the plate at mid-rail, so the REF switch had several hundred kΩ. When the first stage pulled HOLD1 up at wake-up, the plate followed it to 1.06 V and decayed back to REF with a time constant of about 300 ns.

**Fix.** The plate switches are now 4 µm nfet and 8 µm pfet. Settling at ss_cold is 724 ns, and every trial is decided correctly. The gate still has about 80 kΩ there, which is listed as an open point in the design note.
