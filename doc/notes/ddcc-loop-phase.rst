DDCC loop phase after folding
=============================

The first folded DDCC crossed over at 165 to 300 MHz in the filter but with only 9 to 26 degrees of phase margin. Three nodes each cost 10 to 20 degrees near 200 MHz. The fold nodes were slow because the PMOS sources were wide and the folded current was only 20 uA at ff_hot. The gate of the NMOS X follower was slow behind its level-shift follower. The class-AB battery of stacked diodes lost half of its idle current to drain-induced barrier lowering in its short devices, which left the X followers at 25 to 30 uA and cut the X-stage gain to 0.6.

The fixes, in the order that they helped:

- The gates of both X followers are now driven by their own followers from the stage output (a diamond), at 60 uA each, so no diode battery sits in the PMOS path.
- The NMOS X follower and its replica are 0.18 um long, which cuts the load on the follower gate by about a third.
- The folded current is 60 uA a side.
- The stage output carries a 4 um MIM capacitor in series with 12 kOhm of res_high_po to vss. The zero near 350 MHz adds phase where the loop crosses over. Nothing is connected to X.

The same loop now reads 46.3 degrees (ff_cold, IB1 = 160 uA) to 57.7 degrees (ss_cold, IB1 = 20 uA), with its unity-gain frequency between 145 MHz (ss_hot) and 280 MHz (ff_cold) and the same within 3% at every IB1.

Figures: the Tian probe between hp and xs in the whole filter, first in a scratch copy of the core and then in the stab bench, `signoff sim signoff/sasbiq.toml stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` on the schematic.
