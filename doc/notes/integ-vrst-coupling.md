# Reset drives on VRST

- Seen: after the bias devices moved (commit 2fb7fc3), integ_reset gave a net step on INT of −0.353 mV at tt, with −0.288 mV of it at the release (`signoff sim signoff/stilmon.toml integ_reset --corner tt`). On commit c1a147d the step was −0.256, −0.296 and −0.341 mV at tt, ss_cold and ff_hot.
- Cause: INT follows VRST until the switch is off, and VRST dips at the release. The switch's own charge gives about 11 mV of dip with the wiring removed from the extracted netlist, and the wiring added 4 mV more. The VRST track ran from the reservoir at x 35 to the switch at x 200, two tracks below RST and within 3 um of RSTD. Magic gave 4.76 fF from RST and 2.6 fF from RSTD, both falling at the release, against 4.0 fF from RSTB, the only one of them that rises. Removing the couplings of VRST from the extracted netlist moved the release step from −0.31 to −0.21 mV.
- Fix: the VRST track lies at the bottom of the channel, just above the HELD shield and 15 um below the reset drives (commit 68e35e3). VRST has 0.64 fF from RST, 2.48 fF from RSTD and 2.40 fF from RSTB. The net step is −0.110, −0.122 and +0.003 mV at tt, ss_cold and ff_hot in the int_step row (`signoff run signoff/stilmon_integ.toml -j 2`, commit bed8fce).
