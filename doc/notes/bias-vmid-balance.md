# Bias VMID balance

- Seen: the first extracted run of bias_dc (`signoff run signoff/stilmon_bias.toml -j 2`, before the fix) gave VMID 6.6 mV below VDDA/2 at 149 us at ss_cold, where the schematic gives 0.0 mV. The bias took 38.3 us after the ramp to settle at tt and 36.2 us at ss_cold, against 10.7 and 12.3 us on the schematic. An ngspice run of the same extracted netlist at ss_cold showed VMID 9.4 mV low at the end of the ramp, decaying with a time constant of about 0.4 ms.
- Cause: the extraction gave VMID 72.0 fF to VSSA and only 45.4 fF to VDDA. Most of the difference is the well of XV2, which sits on VMID over the substrate (about 180 um^2 at 0.12 fF/um^2 in Magic's tech). The ramp of VDDA then divides unevenly, and the midrail stack runs at so little current at ss_cold that it takes hundreds of us to pull VMID back. The conversion bench releases the reset 40 us after the ramp, so the first conversions would run with VRST off by several mV.
- Fix: a metal 4 plate on VMID over a metal 3 plate on VDDA (19.4 um x 16.4 um, beside XCV2) adds the missing load on the VDDA side. The next extraction gave 74.2 fF to VDDA and 73.8 fF to VSSA, VMID within 0.05 mV of VDDA/2 at every corner, and settling in 11.6, 13.1 and 12.5 us at tt, ss_cold and ff_hot.
- Note that the plate balances Magic's estimate of the well capacitance, which is a fixed value. The real junction capacitance depends on VMID and on process, so the remaining imbalance on silicon can be a few fF.
