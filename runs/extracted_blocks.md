# Block benches on the schematic and on the extracted core

- sch: `signoff sim signoff/sasbiq.toml ac cccii ddcc power settle --corner ss_cold,ff_hot --samples 0 --schematic -j 6 --out build/extracted_blocks/schematic` (exit status 1)
  - row f0_typical, missed on the schematic: 7.71233 MHz (at least 9, at most 11) at ss_cold; 2 values from 7.7123 to 11.492, 2 outside
  - row power, missed on the schematic: 4.32998 mW (at most 3.3) at ff_hot; 2 values from 2.3585 to 4.33, 1 outside
- ext: `signoff sim signoff/sasbiq.toml ac cccii ddcc power settle --corner ss_cold,ff_hot --samples 0 -j 6 --out build/extracted_blocks/extracted` (exit status 1)
  - row f0_typical, missed on the schematic: 7.64874 MHz (at least 9, at most 11) at ss_cold; 2 values from 7.6487 to 11.345, 2 outside
  - row power, missed on the schematic: 4.33137 mW (at most 3.3) at ff_hot; 2 values from 2.3626 to 4.3314, 1 outside

Both on the tree a7c5199, written by `python3 runs/extracted_blocks.py`. sch is the schematic of every cell, without the wire estimates that the drawn cells dropped. ext is the core as extracted from `make layout`'s GDS (capacitance only), the DDCC of the ddcc bench as extracted from its own GDS, and the schematic bias block. The cccii bench reads operating points of named devices, which extraction renumbers, so it runs on the schematic CCCII in both columns (marked sch*). signoff sim judges every row at each corner that it is given, so the rows listed under each command include f0_typical and power, which the specification bounds at tt alone.

Benches: ac (whole filter at the default biases), cccii (one CCCII at IB = 40, 80 and 160 uA), ddcc (the DDCC with R1 and its loads), power (supply power and bias pin headroom), settle (power-up, burst and quiet at the four bias ends).

| figure | ss_cold sch | ss_cold ext | ff_hot sch | ff_hot ext |
|---|---|---|---|---|
| ac.f0_mhz | 7.7123 | 7.6487 | 11.492 | 11.345 |
| ac.q | 1.0684 | 1.0828 | 1.0069 | 1.0468 |
| ac.bp_peak_db | 0.63597 | 0.95615 | 1.2474 | 1.8823 |
| ac.lp_db | -0.012765 | -0.013133 | -0.011154 | -0.011742 |
| ac.hp_db | -0.28479 | -0.024511 | 0.23781 | 0.3291 |
| ac.gain_err_db | 0.28479 | 0.024511 | 0.23781 | 0.3291 |
| ac.vcm_db | -49.752 | -54.462 | -42.883 | -41.146 |
| power.power | 0.0023585 | 0.0023626 | 0.00433 | 0.0043314 |
| power.pin1 | 1.0163 | 1.0163 | 1.2796 | 1.2796 |
| power.pin2 | 1.0524 | 1.0524 | 1.3262 | 1.3262 |
| power.power_mw | 2.3585 | 2.3626 | 4.33 | 4.3314 |
| power.ib1_headroom_mv | 1016.3 | 1016.3 | 1279.6 | 1279.6 |
| power.ib2_headroom_mv | 1052.4 | 1052.4 | 1326.2 | 1326.2 |
| cccii.rx_ohm | 456.61 | 456.61 sch* | 420.63 | 420.63 sch* |
| cccii.rx40_ohm | 805.42 | 805.42 sch* | 686.41 | 686.41 sch* |
| cccii.rx160_ohm | 289.32 | 289.32 sch* | 267.17 | 267.17 sch* |
| cccii.offset_mv | -50.791 | -50.791 sch* | -352.25 | -352.25 sch* |
| cccii.offset40_mv | -59.631 | -59.631 sch* | -364.46 | -364.46 sch* |
| cccii.offset80_mv | -53.903 | -53.903 sch* | -358.19 | -358.19 sch* |
| cccii.spare_mv | 61.583 | 61.583 sch* | 204.79 | 204.79 sch* |
| cccii.beta_p | 1.0043 | 1.0043 sch* | 1.0062 | 1.0062 sch* |
| cccii.beta_n | 0.9927 | 0.9927 sch* | 1.0158 | 1.0158 sch* |
| cccii.alpha | 0.78968 | 0.78968 sch* | 0.80145 | 0.80145 sch* |
| cccii.beta_err_pct | 1.6379 | 1.6379 sch* | 3.9522 | 3.9522 sch* |
| cccii.cz_ff | 233.03 | 233.03 sch* | 232.41 | 232.41 sch* |
| cccii.rz_kohm | 247.86 | 247.86 sch* | 200.5 | 200.5 sch* |
| cccii.cy_ff | 39.222 | 39.222 sch* | 39.036 | 39.036 sch* |
| cccii.idd_ua | 436.82 | 436.82 sch* | 644.89 | 644.89 sch* |
| cccii.gx_phase_deg | -1.25 | -1.25 sch* | -1.1268 | -1.1268 sch* |
| cccii.zp_phase_deg | -1.4473 | -1.4473 sch* | -2.136 | -2.136 sch* |
| cccii.zn_phase_deg | -2.3487 | -2.3487 sch* | -3.2801 | -3.2801 sch* |
| cccii.zp_error_pct | 2.5693 | 2.5693 sch* | 3.7861 | 3.7861 sch* |
| cccii.zn_error_pct | 4.1502 | 4.1502 sch* | 5.9694 | 5.9694 sch* |
| cccii.gx_phase40_deg | -1.7069 | -1.7069 sch* | -1.7077 | -1.7077 sch* |
| cccii.zp_phase40_deg | -2.4252 | -2.4252 sch* | -3.0091 | -3.0091 sch* |
| cccii.zn_phase40_deg | -4.0701 | -4.0701 sch* | -4.7862 | -4.7862 sch* |
| cccii.zp_error40_pct | 4.3611 | 4.3611 sch* | 5.5063 | 5.5063 sch* |
| cccii.zn_error40_pct | 7.1465 | 7.1465 sch* | 9.3522 | 9.3522 sch* |
| settle.settle_20_12p5_slow_mv | 5.4979e-05 | 5.8919e-05 | 8.6438e-05 | 6.5488e-05 |
| settle.settle_20_12p5_fast_mv | 7.177e-05 | 6.129e-05 | 0.00019719 | 4.8323e-05 |
| settle.settle_20_100_slow_mv | 3.5168e-05 | 3.7584e-05 | 1.2975e-08 | 5.2749e-08 |
| settle.settle_20_100_fast_mv | 6.3685e-05 | 9.8248e-05 | 8.2913e-06 | 3.7987e-06 |
| settle.settle_160_12p5_slow_mv | 0.0031193 | 0.064029 | 4.6426e-05 | 0.024925 |
| settle.settle_160_12p5_fast_mv | 0.0031378 | 0.063845 | 4.5816e-05 | 0.024861 |
| settle.settle_160_100_slow_mv | 1.2318e-07 | 1.3597e-07 | 1.1599e-07 | 9.8623e-09 |
| settle.settle_160_100_fast_mv | 2.0109e-05 | 3.5061e-05 | 1.1738e-07 | 1.1696e-08 |
| settle.settle_mv | 0.0031378 | 0.064029 | 0.00019719 | 0.024925 |
| ddcc.idd | -0.000473 | -0.00047281 | -0.0010644 | -0.0010684 |
| ddcc.vxend | 0.85181 | 0.8519 | 0.93554 | 0.93581 |
| ddcc.vyend | 0.85498 | 0.85497 | 0.94511 | 0.94513 |
| ddcc.y_to_x_gain | 0.97762 | 0.97923 | 0.96067 | 0.96212 |
| ddcc.y_to_x_phase_deg | -2.6176 | -3.8893 | -1.6166 | -2.6117 |
| ddcc.z_plus_gain | 1.0028 | 1.0029 | 1.0332 | 1.0349 |
| ddcc.z_plus_phase_deg | -1.4798 | -1.6606 | -2.4355 | -2.5796 |
| ddcc.z_minus_gain | 1.3494 | 1.349 | 1.4162 | 1.4183 |
| ddcc.z_minus_phase_deg | -2.7913 | -3.4639 | -3.5215 | -4.0579 |
| ddcc.x_offset_mv | -3.172 | -3.0616 | -9.571 | -9.3195 |
| ddcc.idd_ua | 473 | 472.81 | 1064.4 | 1068.4 |
| ddcc.input_range_mv | 61.548 | 61.764 | 22.335 | 21.679 |
