# Crossing corners

Written by `python3 runs/crossings.py`, which ran `signoff sim runs/crossings.toml ac cccii ddcc power settle --corner x_ss_cold,x_ff_hot_low_supply,x_ss_passives_low,x_ff_passives_high --samples 0 -j 4 --out build/crossings` on the schematic of the tree c47b65d (exit status 1). The corners are those of runs/crossings.toml:

| corner | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| x_ss_cold | ss | 1.71 | -40 | typical |
| x_ff_hot_low_supply | ff | 1.71 | 85 | low |
| x_ss_passives_low | ss | 1.71 | -40 | low |
| x_ff_passives_high | ff | 1.89 | 85 | high |

Benches: ac (whole filter at the default biases), cccii (one CCCII at IB = 40, 80 and 160 uA), ddcc (the DDCC with R1 and its loads), power (supply power and bias pin headroom), settle (power-up, burst and quiet at the four bias ends).

## Rows

Every row of the sign-off configuration whose bench ran, at these corners, from the run's values.csv. f0_typical and power are bound to tt alone in the specification and are printed for reference only.

| row | limit | x_ss_cold | x_ff_hot_low_supply | x_ss_passives_low | x_ff_passives_high |
|---|---|---|---|---|---|
| f0_typical | 9 to 11 MHz | 9.202 | 10.87 | 11.21, *missed* | 7.917, *missed* |
| passband | <= 1 dB | 0.3667 | 0.2217 | 0.3204 | 0.05998 |
| f0 | 7 to 13 MHz | 9.202 | 10.87 | 11.21 | 7.917 |
| power | <= 3.3 mW | 2.502 | 3.59, *missed* | 2.659 | 3.909, *missed* |
| return_balance | <= -40 dB | -52.42 | -45.49 | -55.09 | -47.82 |
| cccii_headroom | >= 50 mV | 61.58 | 115.4 | 61.58 | 204.8 |
| ib1_headroom | >= 300 mV | 1017 | 1096 | 1017 | 1279 |
| ib2_headroom | >= 300 mV | 1053 | 1145 | 1053 | 1326 |
| settle | <= 1 mV | 0.002998 | 0.0001111 | 0.01223 | 1.126e-05 |

## Figures

| figure | x_ss_cold | x_ff_hot_low_supply | x_ss_passives_low | x_ff_passives_high |
|---|---|---|---|---|
| ac.f0_mhz | 9.2017 | 10.866 | 11.213 | 7.9174 |
| ac.q | 1.1585 | 1.054 | 1.2909 | 0.83066 |
| ac.bp_peak_db | 1.8505 | 1.5509 | 3.4733 | -1.7068 |
| ac.lp_db | -0.0098291 | -0.001197 | -0.0068742 | -0.020686 |
| ac.hp_db | -0.3667 | -0.22172 | -0.32044 | -0.059982 |
| ac.gain_err_db | 0.3667 | 0.22172 | 0.32044 | 0.059982 |
| ac.vcm_db | -52.42 | -45.491 | -55.087 | -47.816 |
| power.power | 0.0025019 | 0.0035898 | 0.0026594 | 0.0039094 |
| power.pin1 | 1.0166 | 1.096 | 1.0169 | 1.2789 |
| power.pin2 | 1.0525 | 1.1449 | 1.0527 | 1.3259 |
| power.power_mw | 2.5019 | 3.5898 | 2.6594 | 3.9095 |
| power.ib1_headroom_mv | 1016.6 | 1096 | 1016.9 | 1278.9 |
| power.ib2_headroom_mv | 1052.5 | 1144.9 | 1052.7 | 1325.9 |
| cccii.rx_ohm | 456.61 | 436.21 | 456.61 | 420.63 |
| cccii.rx40_ohm | 805.42 | 711.91 | 805.42 | 686.41 |
| cccii.rx160_ohm | 289.32 | 280.87 | 289.32 | 267.17 |
| cccii.offset_mv | -50.791 | -350.72 | -50.791 | -352.25 |
| cccii.offset40_mv | -59.631 | -362.96 | -59.631 | -364.46 |
| cccii.offset80_mv | -53.903 | -356.66 | -53.903 | -358.19 |
| cccii.spare_mv | 61.583 | 115.37 | 61.583 | 204.79 |
| cccii.beta_p | 1.0043 | 1.0033 | 1.0043 | 1.0062 |
| cccii.beta_n | 0.9927 | 1.0081 | 0.9927 | 1.0158 |
| cccii.alpha | 0.78968 | 0.7978 | 0.78968 | 0.80145 |
| cccii.beta_err_pct | 1.6372 | 3.0592 | 1.6372 | 3.9522 |
| cccii.cz_ff | 246.34 | 248.53 | 246.34 | 245.56 |
| cccii.rz_kohm | 247.86 | 191.32 | 247.86 | 200.5 |
| cccii.cy_ff | 49.459 | 52.695 | 49.459 | 49.376 |
| cccii.idd_ua | 436.82 | 620.45 | 436.82 | 644.89 |
| cccii.gx_phase_deg | -1.5126 | -1.4452 | -1.5126 | -1.4199 |
| cccii.zp_phase_deg | -1.5005 | -2.2525 | -1.5005 | -2.1929 |
| cccii.zn_phase_deg | -2.4611 | -3.4824 | -2.4611 | -3.3959 |
| cccii.zp_error_pct | 2.6611 | 3.947 | 2.6611 | 3.8834 |
| cccii.zn_error_pct | 4.3426 | 6.1488 | 4.3426 | 6.1656 |
| cccii.gx_phase40_deg | -2.165 | -2.25 | -2.165 | -2.1925 |
| cccii.zp_phase40_deg | -2.5347 | -3.2009 | -2.5347 | -3.1088 |
| cccii.zn_phase40_deg | -4.292 | -5.1382 | -4.292 | -4.9856 |
| cccii.zp_error40_pct | 4.5488 | 5.7407 | 4.5488 | 5.672 |
| cccii.zn_error40_pct | 7.5333 | 9.5721 | 7.5333 | 9.6739 |
| settle.settle_20_12p5_slow_mv | 1.7737e-05 | 1.6826e-05 | 2.3199e-05 | 1.9391e-06 |
| settle.settle_20_12p5_fast_mv | 2.8732e-05 | 1.301e-05 | 1.4213e-05 | 2.3908e-06 |
| settle.settle_20_100_slow_mv | 1.3167e-06 | 3.7322e-08 | 4.6489e-08 | 1.1263e-05 |
| settle.settle_20_100_fast_mv | 1.561e-05 | 5.0921e-07 | 2.6284e-05 | 1.1262e-05 |
| settle.settle_160_12p5_slow_mv | 0.0029981 | 0.00010341 | 0.012213 | 3.5093e-06 |
| settle.settle_160_12p5_fast_mv | 0.0029902 | 0.00011114 | 0.012231 | 2.9021e-06 |
| settle.settle_160_100_slow_mv | 2.2434e-08 | 2.8008e-08 | 6.6469e-09 | 4.2233e-08 |
| settle.settle_160_100_fast_mv | 1.0078e-05 | 2.7476e-08 | 3.7719e-06 | 3.8472e-08 |
| settle.settle_mv | 0.0029981 | 0.00011114 | 0.012231 | 1.1263e-05 |
| ddcc.idd | -0.00055574 | -0.00090679 | -0.00064607 | -0.00084425 |
| ddcc.vxend | 0.85207 | 0.84253 | 0.85196 | 0.93628 |
| ddcc.vyend | 0.85498 | 0.85515 | 0.85498 | 0.94507 |
| ddcc.y_to_x_gain | 0.97592 | 0.9312 | 0.96997 | 0.97328 |
| ddcc.y_to_x_phase_deg | -2.2818 | -1.8402 | -1.8437 | -2.6457 |
| ddcc.z_plus_gain | 1.0025 | 1.0285 | 1.0024 | 1.039 |
| ddcc.z_plus_phase_deg | -1.0976 | -2.3317 | -1.0045 | -2.3455 |
| ddcc.z_minus_gain | 1.3482 | 1.3979 | 1.3475 | 1.4198 |
| ddcc.z_minus_phase_deg | -2.3824 | -3.6543 | -2.1584 | -3.8296 |
| ddcc.x_offset_mv | -2.9132 | -12.621 | -3.0201 | -8.7967 |
| ddcc.idd_ua | 555.74 | 906.79 | 646.07 | 844.25 |
| ddcc.input_range_mv | 55.35 | 13.604 | 48.584 | 24.767 |
