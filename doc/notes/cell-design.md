# Current cell design

stilmon_cell holds the 200 nA up source and the trimmed sink, both always on. Each steers its current to OUT or dumps it to a rail, and both are mirrored from VBP, so Iup and Idn follow the reference and differ only by mismatch and by the trim.

## Mirrors

The PMOS matched array holds the up source and the sink feed, two units each (W = 7.5 um, L = 20 um, the same unit as the reference), for an ABBA row. The feed drives an NMOS diode, and the diode and the main sink form the NMOS matched array, each made of two series units (W = 3.4 um and 3.163 um, L = 14.6 um). Both arrays run near gm/Id = 15. The kit's sigma Vt then gives about 1 nA of spread per device, and about 2 nA for Iup - Idn.

Every mirror is a low-voltage cascode. The gates of the cascodes are VBPC and VBNC from the bias, which place the mirror drains about 0.34 V below VDDA and 0.29 V above VSSA at tt. The diode gate is taken above its cascode, so the diode and the sink see the same drain voltage. The feed path and the diode path each carry an always-on copy of a steering switch, so every matched device sees the same series drop as its partner.

## Steering

Each path splits below its mirror into two minimum switches, each followed by its own cascode. One cascode ends on OUT and the other on the dump rail (VSSA for the up source, VDDA for the sink). Both cascodes carry the same current when they are on, so the mirror drain sits at the same voltage whichever way the current goes and no node jumps between OUT and a rail. The cascode source on the idle side drifts down slowly, but the charge it loses is only returned when it turns on again. The switched charge in OUT therefore stays bounded, and the gate feedthrough of each switch cancels over a pulse.

The UP and DN pins drive the dump switches directly, and one minimum inverter on VDDA for each pin drives the output switch. 0.5 pF of MIM on each cascode gate line absorbs the kick of an output cascode that OUT has pulled into triode.

## Trim

The sink is about (0.914 + 0.0107 code) of its feed, so mid code is nominal and the span is -8.5 % to +7.5 %. The main sink gives 0.914. A separate source of about 16 % of the feed, six series devices of 2 um x 16.1 um, feeds fifteen equal divider units gated from the diode node. The divider raises their common source to about 0.17 V, so each unit carries about 1.07 % of the feed at a size that can be drawn, and the bits (1, 2, 4 and 8 units) keep exact binary ratios. A set bit sends its units into the sink node, and a cleared bit sends them to VDDA through a small cascode that holds them at about the sink node voltage. Four static inverters make the complements of the trim pins.

| Pin | Weight |
|---|---|
| TRIM0 | 1.07 % of the feed |
| TRIM1 | 2.14 % |
| TRIM2 | 4.3 % |
| TRIM3 | 8.6 % (mid code 1000b gives the nominal sink) |

## Results

All figures are from the schematic with estimated wire loads, from `signoff sim` runs of the named bench. The tt recovery and the Idn figures are from the runs after the trim change. The ss_cold and ff_hot steering and recovery figures were not run again after it.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Iup (nA) | 200.0 | 200.0 | 200.0 | cell_mismatch |
| Idn at mid code (nA) | 199.9 | 199.1 | 200.7 | cell_mismatch, cell_trim |
| Iup - Idn, nominal devices (nA) | 0.38 | 1.74 | -0.91 | cell_mismatch |
| Trim step, smallest and largest (%) | 1.07 to 1.09 | 1.05 to 1.07 | 1.08 to 1.11 | cell_trim |
| Code 0 and code 15 against code 8 (%) | -8.6, +7.5 | -8.4, +7.4 | -8.6, +7.6 | cell_trim |
| Trim monotonic | yes | yes | yes | cell_trim |
| Steering charge per swap (fC) | 0.003 | 0.056 | -0.027 | cell_steering |
| Current change, OUT at VDDA/2 +- 120 mV (%) | 0.023 | 0.023 | 0.025 | cell_steering |
| Recovery after a rail hold, worst of four (ns) | 6780 | 5890 | 6770 | cell_steering |
| Cell supply, UP static (nA) | 614 | 611 | 623 | cell_steering |
| Cell supply, alternating at 4 MHz (nA) | 538 | 534 | 549 | cell_steering |

The specification's mismatch row (updown_mismatch) was run with 30 fixed-seed samples at tt. Iup - Idn had a mean of -0.48 nA and a sigma of 2.34 nA, so the 3-sigma bounds are -7.51 nA and +6.56 nA against the limit of +-12.5 nA. After the trim change the same 30 samples gave a mean of -0.73 nA and a sigma of 2.37 nA (bounds -7.83 nA and +6.37 nA). That sigma is above the 2.2 nA design target. A second set of 30 samples with another seed gave a mean of 0.16 nA and a sigma of 1.75 nA, and the default set gives Idn a sigma of 2.84 nA with either size of cascode and divider, so the excess is taken to be that draw and not a weak device.

The trim was also run at the crossings ff at 85 C and 1.62 V, ss at 0 C and 1.98 V, ss at 85 C and 1.62 V, and ff at 0 C and 1.98 V. With the wider trim source (see the note on trim tracking) it stayed monotonic with steps between 1.05 % and 1.12 % and spans between -8.7 % and +7.7 %.

The steering charge is the charge into OUT beyond what the static currents give over the same clocks, divided by the number of up/down swaps. The larger of the alternating and the burst figures is shown. Its size at tt is at the level of the simulator's tolerance, which moved it by about 0.05 fC between runs with reltol 1e-3 and 1e-4.

The cell draws its most from VDDA with UP high, when the sink dumps to VDDA, and averages about 538 nA at tt under 4 MHz alternating steering, of which about 25 nA charges the two inverters and 14 nA is cleared trim current at mid code.

Recovery after OUT has been at a rail misses its goal of one clock, and the cause and the fix to try are in the note on rail recovery.
