# Stability bench with the kit buffers taken from their layouts

**What failed.** With the benches' sky130_fd_sc_hd buffers taken from the kit's GDS and extracted (two `[[cell]]` entries in `signoff/stilmon.toml`), the clean-clone `.ci/run` of commit 7882fe6 failed the stability row at ff_hot: two of its twelve phase figures read −1435 and +716 degrees. The same bench with the buffers simulated from their netlists gave 66.0 to 113.2 degrees at the three corners a few minutes earlier, and the planted reservoir fault could not be judged, because the row already failed.

**Cause.** Not found. A phase margin outside ±180 degrees is a failed unwrap of the loop phase in the bench, not a property of a loop, and the buffers only hold the enables static in that bench. The run folder of that CI run was not kept.

**Fix.** The kit buffers are simulated from their netlists again, as before, and the signoff table therefore says "met on the schematic" for rows whose bench contains them. Taking them from their layouts waits until the bench's phase unwrap is made robust.
