# Comparator: bias kicks after auto-zero

**What failed.** With the sinks on VBN directly, the offset search of the decision bench at tt ended at its −4 mV limit, while the long trials were decided correctly.

**Cause.** When AZ fell, the latch input stage and the logic kicked VBN by about 3 mV. That raised the first stage sink current by about 7%, and OUT1 slewed down at about 1 V/µs during the 250 ns hold. The testbench VBN node is a single diode with little capacitance, but the reset buffer switches off at the same edge in the converter, so the hazard is real.

**Fix.** Each stage sink gate is sampled from VBN while EN is low and held on its own MIM capacitor while the comparator runs.

**Second failure.** The refresh switches then dropped VBN by 135 mV for a few ns at EN rise, since their channel charge split evenly between the 1 pF hold capacitors and the small VBN node. A first slow gate drive with an L = 20 µm pull-down made ngspice stop with a time step too small at ss_cold. The refresh gate now falls through an L = 4 µm pull-down into 200 fF, which sends the charge to the hold capacitors and leaves about 14 mV for a few ns on the testbench VBN.
