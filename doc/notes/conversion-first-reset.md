# Power of the first conversion

**Seen in.** The first whole `signoff run signoff/stilmon.toml` on the schematic gave an analog power of 3.83 uW at tt and 0 nA, and 3.66 to 3.98 uW over the five typical inputs, against about 2.7 uW expected from the block currents. The first trial averaged 6.8 uA and the other seven 1.45 to 1.65 uA. The first reset alone drew 247 uA on average over its 1.5 us, and 45 to 49 uA flowed before the sequencer's reset was released.

**Cause.** Two effects of the bench's short power-up added up. The bias had not started when the reset was released (see the note on the reference's compliance), so every mirror was far from its operating point when the first trial began. INT also still sat near 0 V, because the sensor's 100 MOhm and 32 pF settle in 3.2 ms, so the first reset had to move it by 0.9 V while the bias was still recovering. Their shares of the surge were not separated.

**Fix.** The conversion bench now models the reference's compliance, holds INT at the sensor's rest level through 10 kOhm until the reset is released, and releases the reset 40 us after the supply ramp. At tt and 0 nA the first conversion then draws 2.63 uW, its first reset averages 15.1 uA like the others (13.6 to 17.0 uA), and the code is 128 (`signoff sim signoff/stilmon.toml conversion --corner tt --at iin=0`).

**Still open.** The reset buffer's peak current on a step larger than its designed 0.8 V is not limited. A current limit in its output mirrors would bound any surge of this kind and is worth adding when the buffer is revisited.
