# Comparator: plate order at wake-up

**What failed.** In the first decision run at tt, IN moved by 1.2 mV at the start of clock 256 and the −1 mV and −0.5 mV trials were decided wrongly.

**Cause.** The plate was on IN while EN was low, as in the first version of the architecture. When EN and AZ rose, the auto-zero switch pulled HOLD1 from its floating level towards the first stage output, which was still at VSSA, and the coupling capacitor carried that charge onto INT before the plate left IN. In the converter this would land on INT inside the integration window.

**Fix.** The plate rests on REF whenever the comparator is off and moves to IN only while EN is high and AZ is low. At AZ rise IN opens first, then REF closes, then the auto-zero switches close. This also keeps the coupling capacitor off INT during the window.
