# Stability bench with the VMID sample in the closed-loop copy

**What failed.** The clean-clone `.ci/run` of commit 86ec521 failed the stability row at tt and one other corner: the bench stopped with "the buffer_autozero loop does not fall through 0 dB", and the planted reservoir fault could not be judged, because the row already failed. At tt the reset buffer's auto-zero loop read 38 dB at 10 Hz, 81 dB at 1 MHz and 16 dB at 10 GHz, which no low-pass loop does. The reset loop and both comparator stage loops were clean in the same run.

**Cause.** The bench holds a whole stilmon_integ as a closed-loop copy, which shares RST with the opened buffer. Since the buffer follows a VMID sample, the copy's sample node HELD has no DC path while RST is low, only its capacitors, the off switch and gmin. In the auto-zero state that node made the AC solution of the whole deck wrong, and the opened loop, which does not touch the copy, read nonsense. The same deck with the copy removed gave 67.6 degrees for that loop at tt. Putting the schematic wire estimates back into the buffer did not help.

**Fix.** The copy has its own RST, held high by a kit buffer, so it stays in the reset state, where its sample is tied to VMID. It is compared with the opened loop in the reset state alone, as before. `signoff sim signoff/stilmon.toml stability --corner C` on the fixed bench (working tree after commit 078fa56) gave these margins in degrees.

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| Reset buffer, reset | 87.7 | 93.2 | 86.6 |
| Reset buffer, auto-zero | 67.6 | 72.5 | 73.0 |
| Stage 1 | 99.5 | 117.0 | 96.1 |
| Stage 2 | 104.7 | 110.7 | 107.6 |

In that run the opened buffer, switch and array were schematic copies. The buffer is now its drawn cell (the note on the buffer's wiring), and the switch and the array are still schematic copies, so signoff still reads the row as "met on the schematic".
