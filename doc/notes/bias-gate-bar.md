# Bias gate bar contacts

- Seen: Magic's DRC gave 12 licon.8a errors (poly overlap of a poly contact under 0.08 um) at both ends of the gate bars of XDP1/XDP2 and of the two six-finger NMOS stacks.
- Cause: for a multi-finger device, `mos()` fills each gate with licons from edge to edge, and the bar ended flush with the outer gates. With 20 um gates the end licons reached the end of the bar. Gates of 0.5 um passed because a single licon sits in the middle of each gate.
- Fix: `mos()` in `layout/devices.py` now runs a multi-finger bar 0.08 um past its outer gates, which gives the end licons their overlap in every block. The bias first carried a local patch for this, which was removed. `signoff run signoff/stilmon_bias.toml -j 2` and `signoff run signoff/stilmon_cell.toml -j 2` then both ended in SIGNOFF PASS.
