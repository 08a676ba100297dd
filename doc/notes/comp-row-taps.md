# Comparator: logic row tap contacts

**What failed.** The first DRC run of the assembled comparator (`signoff run signoff/stilmon_comp.toml -j 2`) reported 446 licon.2, 844 ct.1_b and 422 ct.2 errors in the KLayout deck, and 446 licon.2 and 844 mcon.2 errors in Magic, all on the two tap strips of the logic row (y = 0.205 um and 3.705 um).

**Cause.** The logic row was finished twice, once by the routine that places the logic cells, over the span of the cells, and once by the block, over the full width. Each call draws a tap strip with its own contact row, and the two rows started at different x. Overlapping licons and mcons merged into shapes longer than one cut, and neighbouring cuts came closer than the spacing rule.

**Fix.** Only the block finishes the row, once, over its full width. The next run had no DRC error in either deck.
