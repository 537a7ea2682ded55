Residue of the conveyor returns at vcm
======================================

The vcm pin swung -31.6 to -39.2 dB against the input at f0 with the first cut of this round, against the -40 dB of the own row return_balance. With ideal CCCIIs it read -63 dB, so the residue comes from the two CCCIIs, each of which returns its X current into vcm through a Z- output that lags it by 3.6 to 7.2 degrees at 10 MHz and copies it with an error of a few percent (the cccii bench's zn_error_pct is 4.3 to 9.7 %).

The lag part of that residue, j phi i_X with i_X = bp/Rx, is in phase with x, because x is bp differentiated over C1 R1. The DDCC's own Z- return sits on the same pin and copies the X current, which is x/R1. Drawing the DDCC's Z- output at 4/3 of the X current therefore puts a current in antiphase with the residue into vcm, and because the CCCII's internal poles scale with its gm, its lag time over Rx changes little with IB.

Attempts:

==================================================================  ===============================  ==================================
attempt                                                             vcm_db over the corners (dB)     run
==================================================================  ===============================  ==================================
first transistor cut of this round                                  -31.6 to -39.2                   whole signoff run, before 3f9330b
seven CCCII variants for less Z- lag and copy error                 best -33.3 to -41.5              note on CCCII phase lag and copy error
behavioural extra DDCC Z- current of 0.25, 0.30, 0.35 of i_X        -39.7 to -58.2, -41.2 to -53.3,  scratch core, ac at five corners
                                                                    -42.8 to -50.0
DDCC Z- output at 4/3                                               -43.6 to -53.1                   whole signoff run, c47b65d
==================================================================  ===============================  ==================================

The extra third costs 20 uA at tt, which leaves the power row at 3.28 mW against 3.3 mW. The ddcc bench now reads z_minus_gain near 1.34, which is the design ratio, and the model must take it from there.

Figures: `signoff sim signoff/sasbiq.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on each variant and the whole `signoff run signoff/sasbiq.toml` on commit c47b65d, all on the schematic.
