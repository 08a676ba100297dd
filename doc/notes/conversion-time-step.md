# Conversion bench time step

**Seen in.** The first conversion bench at tt took 14 minutes of wall time and wrote 90 MB of waveform (400,000 points).

**Cause.** The deck ran `tran 2n 548u`. ngspice limits its largest step to the print step when no maximum is given, so the simulator never took a step longer than 2 ns, even in the long quiet stretches of each clock.

**Fix.** The print step is now 25 ns, and the clock and logic edges still set breakpoints. The run went to about 127,000 points and 8 to 9 minutes of one CPU, with the same code. About 35 steps still fall on each rising clock edge, where the clock, the co-simulated logic, the kit buffers and the steering switches all move within a few ns. That is what keeps one conversion above the 5-minute budget.
