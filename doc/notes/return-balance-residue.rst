Residue of the conveyor returns at vcm
===================================================  ============================  ======================================
attempt                                              vcm_db over the corners (dB)  run
===================================================  ============================  ======================================
first transistor cut of the rebuilt blocks           -31.6 to -39.2                whole signoff run on 85a1a1d
seven CCCII variants for less Z- lag and copy error  best -33.3 to -41.5           note on CCCII phase lag and copy error
behavioural extra DDCC Z- current of 0.25 of i_X     -39.7 to -58.2                scratch core, ac at five corners
the same at 0.30                                     -41.2 to -53.3                scratch core, ac at five corners
the same at 0.35                                     -42.8 to -50.0                scratch core, ac at five corners
DDCC Z- output at 4/3                                -43.6 to -53.1                whole signoff run on c47b65d
===================================================  ============================  ======================================

The extra third costs 20 uA at tt, which leaves the power row at 3.28 mW against 3.3 mW. The ddcc bench now reads z_minus_gain near 1.34, which is the design ratio, and the model must take it from there.

Figures: `signoff sim signoff/sasbiq.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on each variant and the whole `signoff run signoff/sasbiq.toml` on commit c47b65d, all on the schematic.
