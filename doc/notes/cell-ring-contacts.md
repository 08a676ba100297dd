# Cell guard ring contact spacing

## What failed

The first DRC run of the drawn cell (`signoff run signoff/stilmon_cell.toml --only drawn -j 2`) failed only on contact spacing: 12 errors of ct.2 in the KLayout deck and 24 of mcon.2 in Magic, all on the two vertical sides of the PMOS guard ring. LVS matched in the same run.

## Cause

The ring routine spreads its contacts evenly along each side and snaps every centre to the 5 nm grid. When the spare length of a side is an odd number of grid steps, the first centre falls exactly half a step off the grid. Python rounds such halves to the even step, so successive centres round alternately up and down and the pitch alternates between 0.355 um and 0.365 um. The mcons are 0.17 um wide, so every other gap is 0.185 um against the 0.19 um rule. The other rings of the cell happened to have even spare lengths.

## Fix

The layout script draws every ring through a small wrapper that lengthens the ring by one grid step at a time, to the right and upwards, until every licon and mcon row on its sides starts on the grid. The largest change is 20 nm, and the rings keep the shared routine unchanged. The next `--only drawn` run passed DRC in both decks.
