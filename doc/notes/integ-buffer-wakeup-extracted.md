# Buffer wake-up on the extracted block

- Seen: with the first channel order fixed (commit c1a147d), integ_wakeup still gave VRST settled in 988 ns at tt and 1203 ns at ss_cold, against 333 and 465 ns on the schematic, and the wakeup row read 958 ns at tt against its 1000 ns (`signoff sim signoff/stilmon.toml wakeup --corner tt`).
- Cause: PB reached only 1.1 V 30 ns after the enable, against 0.87 V with the wiring removed from the extracted netlist, and then crept down for 0.4 us while the buffer was starved. XCB1 throws PB by the divider of its 20 fF against everything on PB. The extraction put 26.5 fF of wiring on PB, a track from XCB1 at the left end to the bias devices in the middle with seven stubs, and 2.45 fF of it came from EN, which rises on the same edge and pushes PB the other way.
- Fix: the bias devices sit at the left end beside XCB1, their inner nodes NBIAS, NBOOST and NBOOSTE are joined on metal 1 between neighbours, the gates of XMB3 to XMB5 share one bar and the EN gates of XMB2 and XMB9 another (commit 2fb7fc3). PB has one stub from each row and 11.4 fF of wiring (commit 68e35e3). VRST settles in 663 ns at tt and 846 ns at ss_cold, and the wakeup row reads 665, 976 and 582 ns at tt, ss_cold and ff_hot.

The extracted loop is still twice as slow as the schematic at tt. With the capacitance of one node at a time removed from the extracted netlist of commit 68e35e3, integ_wakeup's VRST settling at tt fell by 130 ns for PB and for DB, 72 ns for NA, 67 ns for DA and 55 ns for QB, so no single net is left to shorten.
