# Stability bench with the kit buffers taken from their layouts

**What failed.** With the benches' sky130_fd_sc_hd buffers taken from the kit's GDS and extracted (two `[[cell]]` entries in `signoff/stilmon.toml`), the clean-clone `.ci/run` of commit 7882fe6 failed the stability row at ff_hot: two of its twelve phase figures read −1435 and +716 degrees. The same bench with the buffers simulated from their netlists gave 66.0 to 113.2 degrees at the three corners a few minutes earlier, and the planted reservoir fault could not be judged, because the row already failed.

**Cause.** The AC solution of the reset buffer loop was ragged, and the bench read its margin at a spurious crossing. The tree of commit 7882fe6 was rebuilt and the bench rerun at ff_hot with the buffers extracted (`signoff sim signoff/stilmon.toml stability --corner ff_hot`, schematic integrator and stage copies, extracted buffers). It gave the same two figures, from crossings at 1.50 GHz (reset state) and 79 MHz (auto-zero state) where the loops of the present tree cross at 1.7 and 3.0 MHz. A dump of the auto-zero loop gain rose from 34 dB at 10 Hz to 78 dB at 1.6 MHz and still stood at 2.5 dB at 10 GHz, and its continuous phase had turned through −1980 degrees by 100 MHz. No circuit does this, since the loop is low-pass. The solver lost precision beside the loop breaks, which put 1 MH in series and inject through 1 F, as in the note on Sparse pivots. The extracted buffers only hold the enables static. Their extra nodes and capacitors change the matrix that the solver orders, which is the likely reason why the same tree passed with the buffers from their netlists. With `option klu` the reset loop of that tree became clean (86.2 degrees at 1.72 MHz), and the auto-zero loop stayed ragged. On the present tree, whose integrator is smaller since its parallel units were merged, the bench runs KLU and every loop is clean at every corner with the buffers extracted. Under Sparse the first stage loop still moves, from 96.1 to 90.6 degrees at ff_hot.

**Fix.**

- The bench reads every margin in one way. The loop phase is taken continuous from 10 Hz, referred to the branch on which the loop sits near 0 degrees, and read at the first fall of the loop gain through 0 dB. The margin is that phase plus 180 degrees.
- The run stops with an ngspice error, and prints no figure, when a loop is not above 0 dB near 0 degrees at 10 Hz and below 0 dB at 10 GHz, when its gain rises more than 6 dB above its value at 10 Hz anywhere in the sweep, or when the margin falls outside ±180 degrees. signoff then reports the row as not measured, which fails it. On the tree of commit 7882fe6 the new bench stops at ff_hot on the auto-zero loop, which ends at 2.5 dB at 10 GHz.
- The benches take sky130_fd_sc_hd__buf_1 and buf_2 from the kit's GDS again. These are the only kit cells that the benches place.

The runs outside CI (`benches/outside_ci.toml`) simulated both buffers from the kit's netlists up to commit 86ec521, and the figures recorded from those runs (the crossings, overrange and ripple notes) were made that way. From then on that configuration takes the buffers, the drawn integrator and the macro as signoff/stilmon.toml does.

## Results

`signoff sim signoff/stilmon.toml stability --corner CORNER` on the tree of commit 496f7a3, with extracted buffers, comparator stages and switches and the integrator from its schematic:

| Loop | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Reset buffer, reset state | 87.5 | 93.0 | 86.2 | 60 |
| Reset buffer, auto-zero state | 65.9 | 71.0 | 71.8 | 60 |
| First comparator stage | 99.5 | 117.0 | 96.1 | 60 |
| Second comparator stage | 104.7 | 110.7 | 107.6 | 60 |

The figures are in degrees. The bench before this change gives the same figures on the same netlists to within 0.01 degrees. On the tree of commit e6b2fcb, with schematic stage copies and the buffers from their netlists, the first stage loop had 98.2, 116.2 and 95.0 degrees and every other loop was within 0.7 degrees of the table. The row still reads "met on the schematic", because the integrator has no layout yet.
