DDCC copy gain with short sensing cascodes
==========================================

When the P sensing cascodes went from 1 um to 0.35 um (design note on the DDCC sensing cascodes at ff_hot), every P copy read high. With the copies' cascodes at the density of XPC1 and XPC2, the ddcc bench gave z_plus_gain = 1.0011, 1.0091 and 1.0226 and z_minus_gain = 1.3478, 1.3648 and 1.3957 at ss_cold, tt and ff_hot, against 1.0028, 1.0022 and 1.0349 and 1.3494, 1.3506 and 1.4183 before (schematic).

The cause is the one that the note on the DDCC Z copy error and lag found for the first folded DDCC. XPC1 runs with about 0.2 V across it, because its drain is pd, one Vsg(P1) under vdd, while the copies' cascodes XPCZP, XPCZI and XPCZN see 0.5 V or more down to zp, nd2 and zn. Barrier lowering in a 0.35 um device lowers their Vsg at the higher drain voltage, so the copies' sources sit lower than ps1 and the copies see more drain voltage than XP1. A 0.35 um lvt PMOS at the sensing densities moves its current by 20 to 40 % between 0.25 and 0.4 V of drain voltage (scratch op runs at ss_cold, tt and ff_hot), and the 0.7 um copies still carry part of that.

We kept the short cascodes, whose low saturation voltage the headroom needs, and drew the copies' cascodes at twice the density of XPC1 and XPC2, which raises their Vsg by about what the barrier lowering takes off. Their own headroom stays large, 0.57 V or more above saturation at ss_cold and ff_hot. The table gives the Z gains over the density ratio of the copies' cascodes to XPC1, on the schematic.

===========  ======================  ======================
Density      z_plus_gain             z_minus_gain
ratio        ss_cold / tt / ff_hot   ss_cold / tt / ff_hot
===========  ======================  ======================
1            1.0011 / 1.0091 / 1.0226  1.3478 / 1.3648 / 1.3957
1.33         0.9948 / 1.0008 / 1.0108  1.3345 / 1.3488 / 1.3738
1.43         0.9931 / 0.9986 / 1.0076  1.3311 / 1.3446 / 1.3678
2            0.9846 / 0.9865 / 0.9894  1.3132 / 1.3212 / 1.3339
3            0.9716 / 0.9664 / 0.9582  1.2861 / 1.2827 / 1.2759
===========  ======================  ======================

At a ratio of 2, z_plus_gain reads 0.981 to 0.991 and z_minus_gain 1.311 to 1.334 over the five corners, 1 to 2 % low and flatter than before, and the unit counts stay whole (XPCZP six two-finger units of 15/0.35 against twelve for XPC1). The model takes the Z gains from the ddcc block bench, so the model_f0 row sees the same copies as the filter. The lower Z- also lowers the vcm residue at f0, which the longer Z- lag had raised: return_balance at ff_cold read -40.04 dB with the copies' cascodes at twice the density against -38.98 dB at equal density (ac bench on the schematic core), and -41.30 dB on the extracted core once XCFF was added (design note on the DDCC Z+ lag and Q at low IB2).

Figures: the ddcc bench in a scratch folder with signoff's models and start-up file, on the schematic DDCC with only the copies' cascode widths scaled, and `signoff sim signoff/sasbiq.toml ddcc --corner CORNER --samples 0 --schematic` on commit 0b61102 for the ratio of 2.
