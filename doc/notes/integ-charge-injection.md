# Charge at RST release

integ_reset measures the step of INT when RST falls, with the sensor current at zero.

- Seen: a 160 um NMOS with a 48 um PMOS stepped INT by -1.76 mV at ss_cold, 0.56 LSB of offset in every trial.
- Cause: overlap and channel charge of the NMOS, only partly offset by the narrower PMOS.
- Fix: shorted dummies on INT whose gates switch one inverter after the main gates.

- Seen: with half-width dummies the step was +0.75 mV at ff_hot. Removing devices one at a time in that run showed the main NMOS and its dummy cancelling to 0.02 mV, while the PMOS dummy returned only two thirds of the main PMOS charge.
- Cause: the main PMOS turns off early in the rising RSTB edge, while the NMOS still conducts, so nearly all of its channel charge goes to INT rather than half.
- Fix: the PMOS dummy is 96 um, 3/4 of the main device. The step is now -0.13, -0.19 and -0.01 mV at tt, ss_cold and ff_hot.
