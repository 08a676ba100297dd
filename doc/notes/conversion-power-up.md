# Power-up state and the first conversion

**What failed.** The conversion bench held INT at the sensor's rest level through an ideal 10 kΩ switch until the sequencer's reset was released, and the code rows read only that first conversion. On the chip, RST is open and the cell dumps both currents while the sequencer is held in reset, so nothing but the sensor moves INT. INT sits near VSSA after the supply ramp (the sensor's 100 MΩ and 32 pF settle in milliseconds) and runs to a rail within about 0.35 ms at 180 nA. The first reset from a rail (a step of 0.9 V or more) was never simulated, and a conversion in steady state was never read: at +90 nA and tt the first conversion gave 185 and the second 186 (ideal 185.6).

**Fix.** The switch is gone. After the 10 µs supply ramp the reset is held for at least 40 µs, and for a positive input until INT has reached VDDA (1.1·vdd·32 pF/Iin, at most 800 µs), so every run starts its first conversion from a rail. A negative or zero input leaves INT near VSSA after the ramp. The bench runs two conversions back to back, and the post script prints the first (`code_first`, `code_error_first_lsb`) and the second (`code`, `code_error_steady_lsb`). `code_error_lsb`, which the code rows read, is the worse of the two. The analog power is that of the second conversion. `model_match` compares the second transistor code with the second code of a two-conversion model run, because the model starts with INT at VRST. The input can step from `iin_before` to `iin` after `step_after` conversions, which the overrange runs use.

The first reset settles INT from either rail within its six clocks. Since the reset buffer follows a VMID sample taken in reset (the note on supply rejection), the sample itself is empty at power-up and settles over the resets of the first conversion, which then reads wrong (127 against 129 at ff_hot and 0 nA). The sequencer therefore loads no code and raises no VALID for the first conversion after reset, and the first valid code is that of the second conversion. The sample fills from the 9 nA VMID stack, so at ss_cold it takes about a millisecond to reach VMID. In a conversion at ss_cold and 0 nA on the extracted macro (`signoff sim signoff/stilmon.toml conversion --corner ss_cold --at iin=0` on commit 86ec521), VRST at the end of each reset sat −727, −357 and −135 mV from VDDA/2 in the first three trials, −62 mV in the first trial of the second conversion and −23 mV after seventeen trials. The threshold comes from the same sample, so the code still read 128, but the sensor's 100 MΩ turns that offset into an input error of 0.6 nA (0.4 LSB) in the first valid conversion at ss_cold, which fades over the next milliseconds. The bench still runs two conversions, so `code_first` (the first valid conversion) and `code` (the last) now read the same conversion, which is already in steady state, and `model_match` compares it with the model's second reported code.

## Runs

`signoff sim signoff/stilmon.toml conversion` on the working tree after commit b06af22 with the bench change, extracted bias, cell and comparator, three other simulation jobs on the machine.

| Corner | Input | INT at the release | First code | Second code | Ideal |
|---|---|---|---|---|---|
| tt | 0 nA | 0.080 V | 127 | 127 | 128 |
| tt | +90 nA | 2.109 V | 185 | 185 | 185.6 |
| ss_cold | +180 nA after −180 nA in the reset hold (INT at the opposite rail) | −0.388 V | 244 | 244 | 243.2 |
| ss_cold | −180 nA after +180 nA in the reset hold (INT at the opposite rail) | 1.975 V | 13 | 13 | 12.8 |

INT runs a junction drop beyond the rails while the reset is held. The first and second codes agree in every case. The code of 127 at 0 nA is the cell's swap charge (see the note on the swap charge), which reads the same in both conversions.

Each run of two conversions took 7 to 8 minutes of one CPU at tt, the tt run at 0 nA including the sequencer's flow for the total power.

The clean-clone CI run of commit 97f5616, on the cured cell, read the same code in both conversions at every input and corner except ff_hot at 0 nA, which read 130 and then 129. That case is a reference error of the reset buffer at ff_hot (see Code at 0 nA at ff_hot). Trial 6 (code 130) left −2.0 mV in the first conversion and −3.6 mV in the second, on either side of the threshold that the error moved to −2.85 mV.
