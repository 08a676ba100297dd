# Auto-zero loop stability

The reset buffer is a single-stage class-AB transconductor whose load sets the dominant pole. In reset that load is INT (32 pF through the switch) with the reservoir, and in the auto-zero state it is the 5.3 pF reservoir with the comparator plate. The auto-zero state has the smaller load and the higher crossover (1.6 to 3.5 MHz against about 1.5 MHz in reset), so it has the least margin. Its non-dominant poles are the feed nodes DA and DB of the two flipped voltage followers and the mirror gates PA, NA and QB, and the wiring of those nodes is what the layout must keep small (the note on the buffer's wiring).

## Seen in the first design

- With 3.2 pF of reservoir and the full bias in both phases, the auto-zero loop had 50.7° of margin at ss_cold (crossover 10.4 MHz). A 4.8 pF reservoir alone gave 59.6° at tt and 57.4° at ff_hot.
- Cause: with only the 0.5 pF plate on VRST the crossover moved close to the pole of the NMOS output mirror, whose 0.33 µA diode drives twenty output units.
- Fix: a larger reservoir, output mirrors at 0.35 µm instead of 0.5 µm, and a bias that drops to 60 nA while RST is low.

## Bench

`benches/stability.sp` opens the loop at the INM port of the drawn buffer cell, extracted, with 1 MH in series and 1 µF of injection, in the reset and the auto-zero states. The reset switch and the array are schematic copies with estimated wire loads, and the comparator plate is a 0.5 pF MIM behind an nfet. The same bench opens each comparator stage loop in copies of the front end. A closed-loop copy of the whole extracted integrator checks the operating point in the reset state.

## Margins

Reset buffer, `signoff sim` of the stability bench on the extracted buffer (commit cc9a93a). The locked row `stability` holds every loop to 60° at the three corners, and the project row `stability_supply_temperature` at each corner with the supply at 1.62 V and 1.98 V and the temperature at 0 °C and 85 °C, which takes in the four corner crossings.

| Point | Auto-zero | Reset |
|---|---|---|
| tt | 66.9° | 87.2° |
| ss_cold | 71.6° | 93.1° |
| ff_hot | 69.4° | 85.9° |
| ff, 85 °C, 1.62 V | 65.3° | 86.9° |
| ff, 0 °C, 1.98 V | 62.9° | 85.9° |
| ss, 85 °C, 1.62 V | 70.8° | 89.1° |
| ss, 0 °C, 1.98 V | 68.3° | 87.4° |
| tt, MIM high / low | 69.0° / 64.4° | 87.7° / 86.7° |
| tt at 0 °C and 1.98 V (worst of tt's four) | 65.7° | 86.7° |
