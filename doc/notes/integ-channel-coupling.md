# VBN and HELD in the integrator channel

- Seen: on the first drawn integrator (commit ab94f0d, `signoff sim signoff/stilmon.toml integ_wakeup --corner tt,ss_cold,ff_hot -j 2`), VBN moved by 83.7 mV when BUF_EN rose and by 107.5 mV when it fell at tt, against 14.2 and 6.6 mV on the schematic. VRST settled in 913 ns at tt and 1091 ns at ss_cold, against 333 and 465 ns.
- Cause: the VBN track ran between the BUF_EN and OFFD tracks all the way from its port to XMB1 and XMB7, which gave 2.4 fF and 3.5 fF of coupling onto a node of a few tens of fF. The same channel order let the DN and RSTD stubs of XMHD and XMH run beside HELD stubs, with 2.6 fF from DN, 1.2 fF from RSTD and 0.46 fF from RST onto the 1 pF sample, about 2.5 mV at the release.
- Fix: the channel was reordered (commit c1a147d). HELD is the lowest track between two VSSA tracks, VBN lies between VMID and a third VSSA track, and RST leaves on the bottom edge at the right end. VBN now has at most 0.14 fF to any enable line and moves by 14.9 mV at tt (commit 68e35e3). HELD has 1.02 fF from DN, 0.50 fF from RSTD and 0.05 fF from RST.

HELD still rises at the release, by 0.73 mV from 1.5 us to 2.0 us on the extracted block against 0.87 mV on the schematic, in a copy of integ_reset's trial at tt that saves the sample (commit 68e35e3). The drawn couplings do not add to it.
