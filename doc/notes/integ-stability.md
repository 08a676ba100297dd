# Auto-zero loop stability

The stability bench opens the loop between VRST and INM with a 1 MH inductor and injects through 1 F. The runs below were made with a block bench of the buffer alone, whose circuit now forms the buffer part of the stability bench and gives the same figures at tt.

- Seen: with 3.2 pF of reservoir and the full bias in both phases, the auto-zero loop had 50.7 degrees of margin at ss_cold (crossover 10.4 MHz). A 4.8 pF reservoir alone gave 59.6 at tt and 57.4 at ff_hot.
- Cause: with only the 0.5 pF plate on VRST the crossover moves close to the pole of the NMOS output mirror, whose 0.33 uA diode drives twenty output units.
- Fix: 4.8 pF reservoir, output mirrors at 0.35 um instead of 0.5 um, and a bias that drops to 60 nA while RST is low. The auto-zero margin is now 66 to 72 degrees at the three corners and 61.6 at ff, 0 C, 1.98 V.
