# Macro: RST beside VMID

**What failed.** The first extraction of the macro (`signoff extract`, commit d010af2) gave 1.42 fF from RST to VMID, against 0.06 fF inside the integrator alone. With VMID moved to the lowest row of the strip (commit a37bafb) it still gave 0.54 fF, and 0.83 fF from BUF_EN to VMID against 0.72 fF. DRC and LVS were clean. On that extraction the wake-up bench (`signoff run` of the macro configuration, row macro_wakeup) gave 868 to 1229 ns for INT's settling in the reset state at ff_hot, against a limit of 1000 ns, where the blocks' own extractions give 278 to 583 ns (`signoff sim signoff/stilmon.toml wakeup --corner ff_hot` without the macro's layout).

**Cause.** The integrator takes BUF_EN, VMID and VBN at x = 10, 11 and 12 um of its bottom edge and RST at x = 139.9 um. RST comes from the left edge, so it must cross the VMID and VBN drops, and both RST and VMID ran on metal 4 rows of the strip over the 36 um between the bias's VMID pin and the integrator. RST and BUF_EN rise together when the reset state starts, and the kick on VMID, about 1.8 pF, decays over microseconds. VRST follows VMID and INT follows VRST, so INT was still drifting through the bench's 0.3 mV window: 0.5 us after the reset started it was 0.52 mV above its final value, against 0.28 mV on the blocks alone.

Moving RST down towards VMID raised the coupling from 0.54 to 0.78 fF, so most of it was the lateral field between the two metal 4 rows, 5 to 7 um apart over VSSA rows on metal 3, and not the crossing.

**Fix.** VMID now runs along the strip on metal 2, under the VSSA rows on metal 3, while RST stays on metal 4 at the top of the strip. A narrow VSSA line on metal 2 runs between the BUF_EN and VMID drops. The extraction of commit 4552b5d gives 0.105 fF from RST and 0.734 fF from BUF_EN to VMID, and INT settles in 603 to 668 ns at ff_hot. The figure is steep in the kick: the 0.05 fF that RST still adds raises VMID's kick by 0.05 mV, which moves the last crossing of the 0.3 mV window from 583 to 668 ns.
