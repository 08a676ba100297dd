# Macro: cell control rows beside VBPC

**What failed.** In the extraction of commit d010af2 the macro's TRIM3 line had 0.86 fF to VBPC, against 0.10 fF inside the cell, and UP and DN had 0.16 and 0.18 fF against 0.10 fF.

**Cause.** UP, DN and TRIM0 to TRIM3 leave the cell on metal 4 and run to the right edge on metal 2 rows just above the cell. The lowest row, TRIM3, ran 3.2 um above the cell's VBPC line, which is also metal 2, for about 50 um. UP and DN lie two to three rows higher on the same layer. UP and DN switch at the clock, and each kick on VBPC reaches the cascodes of both sources.

**Fix.** A VSSA row on metal 2 now runs between the lowest control row and the cell, from the left of UP to the right ring. With it (commit a37bafb) every control line has 0.12 to 0.14 fF to VBPC. The 0.03 fF above the cell's own value comes from the metal 4 drops, which must cross the VBPC line to leave the cell.
