CCCII2 and the DDCC loop margin
===============================

The DDCC loop, probed at xs inside the filter, crosses unity near 275 MHz at ff_cold. At that frequency bp still carries about a tenth of the probe signal, and CCCII2 copies it into qn, which is the Y3 input of the DDCC's own pair B. The faster CCCII2's Z- path is above 100 MHz, the more of this returns, and the less phase margin the DDCC loop keeps.

The fifth attempt of this round (dense, short turn-round mirrors and XM13 140/0.42) brought the Z- copy error at 80 uA and tt down to 3.5 % and Y-to-Z- to -3.32 degrees, but the stability row fell to 44.5 degrees at ff_cold (46.5 at tt), against 45. The first sizing had 48.4 degrees at ff_cold (commit 85a1a1d). With only CCCII2 put back to the first sizing the margin returned to 47.9 degrees, and with only CCCII1 put back it stayed at 44.4, so the loss is CCCII2's. At 200 MHz qn carried 0.10 of the probe voltage with the fast cell against 0.07 with the first sizing. Extra capacitance on qn helps (150 fF gave 0.7 degrees) but lags the damping path at f0 just as much, so it is no fix.

The committed cell keeps the first sizing's turn-round mirrors and XM13, which gives 46.4 degrees at ff_cold and 48.0 at tt. The price is a Z- copy error of 4.7 % instead of 3.5 % at 80 uA and tt, and a vcm_db of -33.3 instead of -35.7 dB at ff_hot.

Figures: `signoff sim signoff/sasbiq.toml stab --corner ff_cold --samples 0` and the ac and cccii benches, schematic, on each variant of the cell with C1 and C2 at 36.8 um and R2 at 689 Ohm (715 Ohm for the committed cell, commit 15db92d), and a scratch copy of the stab deck with a fixed 1 V probe at xs that prints qn, bp and vcm against xs.
