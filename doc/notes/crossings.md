# Runs at the corner crossings

Before the corners are closed, each block's shortest bench is run once outside CI at the crossings that the specification's ranges allow. These runs were made with the block benches named below (the two block stability benches have since been merged into the stability bench, unchanged) and `signoff sim signoff/stilmon.toml BENCH --corner C --at ...` on the schematic, one run per bench and crossing.

| Block | Bench | ff, 85 C, 1.62 V | ss, 0 C, 1.98 V | ss, 85 C, 1.62 V | ff, 0 C, 1.98 V |
|---|---|---|---|---|---|
| stilmon_bias | bias_dc | VBN 100.2 nA, VMID at VDDA/2, 505 to 515 nA, settled in 13 to 23 us over the four runs | same run set | same run set | same run set |
| stilmon_cell | cell_trim | steps 1.08 to 1.11 %, span -8.7 / +7.6 % | steps 1.05 to 1.07 %, span -8.4 / +7.4 % | steps 1.05 to 1.07 %, span -8.4 / +7.4 % | steps 1.09 to 1.12 %, span -8.7 / +7.7 % |
| stilmon_integ | integ_wakeup, integ_stability, integ_reset | settled by 876 ns at worst over the four runs, phase margin at least 61.6 deg (ff, 0 C, 1.98 V), average current 367 to 410 nA | same run set | same run set | same run set |
| stilmon_comp | comp_decision, comp_wakeup, comp_stability, comp_noise | no wrong decision, offset at most 0.39 mV (ss, 85 C, 1.62 V), settling at most 751 ns, phase margin at least 92 deg, noise estimate at most 399 uV over the four runs | same run set | same run set | same run set |

Every block kept working at every crossing. Two figures are close to their design targets there:

- The reset buffer's auto-zero loop has 61.6 deg of phase margin at ff, 0 C, 1.98 V with a 0.5 pF plate, against 60.
- The reset buffer's average current is 410 nA at ff, 0 C, 1.98 V, 2.5 % over its 400 nA share of the power budget. The specification's power limit applies at typical only, where the whole converter is within it.

The MIM corners were run at tt on the whole wake-up bench (bias, cell, reset buffer and comparator together), by running the deck that `signoff sim signoff/stilmon.toml wakeup --corner tt` writes with the kit's high and low capacitor parameters put in place of the nominal ones. The worst settling was 705 ns with the MIM high and 566 ns with it low, against 632 ns nominal and the limit of 1000 ns. No other bench was run at the MIM corners.

Not run yet:

- cell_steering at the crossings (it takes about 3.5 minutes a run).
- The whole conversion at the crossings.
