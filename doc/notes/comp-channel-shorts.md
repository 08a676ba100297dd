# Comparator: shorts in the routing channel

**What failed.** LVS found ISB and BUFB as one net, and the KLayout deck reported two m2.2 errors near (62.9, 8) um. After the stages were widened for the new sink sizes, a second run found XCB3 and XCR in parallel (9 MIM capacitors in the layout against 10) and REFRESH joined to VB3.

**Cause.** ISB and BUFB shared channel track 7. The BUFB riser from the third stage header came down at x = 59.9 um, left of the ISB pin of XII at 60.4 um, so the two metal 1 spans overlapped. In the second case the third stage had moved 4.6 um to the right, and the metal 4 run from XCB3 to the VB3 line then crossed the metal 4 drop from the REFRESH run into the top plate of XCR. Neither short is a DRC error.

**Fix.** `channel()` in the layout script now raises when two nets overlap on one track or when metal 2 risers of two nets come closer than 0.14 um, so a track assignment that shorts stops the script. The REFRESH run lies above the VB3 run, out of its way. The next `signoff run signoff/stilmon_comp.toml -j 2` matched 110 devices and 9 ports.
