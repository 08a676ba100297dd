# Comparator: stage and switch rings

**What failed.** The first DRC run after the stages and switches became cells of their own (`signoff run signoff/stilmon_comp.toml -j 2 --only drc,lvs`) reported 8 psdm.1 errors in stilmon_comp, all at y = 15.785 um below XS1 and XS2, and one m2.6 error (metal 2 area) in stilmon_comp_switch, which came back twice in stilmon_comp at the same place in XZ1 and XZ2. Magic's rules reported the metal 2 area too. LVS matched every cell in that run.

**Cause.** Each cell needs a tap ring of its own, so the sink of a stage now sits in a p-tap ring 0.3 um above the switch's ring, where the two used to share one ring. That gap passes the tap spacing, but each ring's psdm reaches 0.125 um past its tap, so the two implants were 0.05 um apart against 0.38 um. The switch's VDDA pad, which has no device on it, was drawn as a bare metal 2 line of zero length, 0.14 um square.

**Fix.** The comparator draws one psdm shape across the gap between the two rings of each stage column, so the implants join. Moving the sink up by the implant spacing instead would have raised every stage by 0.34 um. The VDDA pad is now a 0.32 um square. The next run was DRC clean in both decks for all four cells.
