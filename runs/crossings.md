# Crossing corners

Written by `python3 runs/crossings.py`, which ran `signoff sim runs/crossings.toml ac cccii ddcc power settle --corner x_ss_cold,x_ff_hot_low_supply,x_ss_passives_low,x_ff_passives_high --samples 0 -j 4 --out build/crossings` on the schematic of the tree bd1aab2 (exit status 1). The corners are those of runs/crossings.toml:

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
| f0_typical | 9 to 11 MHz | 9.185 | 10.86 | 11.19, *missed* | 7.91, *missed* |
| passband | <= 1 dB | 0.2082 | 0.06114 | 0.1656 | 0.1041 |
| f0 | 7 to 13 MHz | 9.185 | 10.86 | 11.19 | 7.91 |
| power | <= 3.3 mW | 2.466 | 3.557, *missed* | 2.617 | 3.877, *missed* |
| return_balance | <= -40 dB | -52.3 | -45.55 | -54.94 | -47.78 |
| cccii_headroom | >= 50 mV | 61.58 | 115.4 | 61.58 | 204.8 |
| ib1_headroom | >= 300 mV | 1017 | 1096 | 1017 | 1279 |
| ib2_headroom | >= 300 mV | 1053 | 1145 | 1053 | 1326 |
| settle | <= 1 mV | 0.003187 | 0.0001051 | 0.01263 | 1.143e-05 |

## Figures

| figure | x_ss_cold | x_ff_hot_low_supply | x_ss_passives_low | x_ff_passives_high |
|---|---|---|---|---|
| ac.f0_mhz | 9.1848 | 10.855 | 11.189 | 7.9101 |
| ac.q | 1.1596 | 1.0582 | 1.2926 | 0.83334 |
| ac.bp_peak_db | 1.8517 | 1.5471 | 3.4771 | -1.7096 |
| ac.lp_db | -0.010045 | -0.0053297 | -0.0071288 | -0.023259 |
| ac.hp_db | -0.20821 | -0.061139 | -0.16557 | 0.10407 |
| ac.gain_err_db | 0.20821 | 0.061139 | 0.16557 | 0.10407 |
| ac.vcm_db | -52.297 | -45.546 | -54.945 | -47.781 |
| power.power | 0.0024661 | 0.0035567 | 0.002617 | 0.0038772 |
| power.pin1 | 1.0166 | 1.096 | 1.0169 | 1.2789 |
| power.pin2 | 1.0525 | 1.1449 | 1.0527 | 1.3259 |
| power.power_mw | 2.4661 | 3.5567 | 2.617 | 3.8772 |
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
| settle.settle_20_12p5_slow_mv | 3.237e-05 | 1.944e-05 | 0.00011532 | 2.0255e-06 |
| settle.settle_20_12p5_fast_mv | 5.3721e-05 | 1.9499e-05 | 1.5514e-05 | 6.4181e-06 |
| settle.settle_20_100_slow_mv | 1.2796e-06 | 2.838e-08 | 1.9024e-08 | 1.1432e-05 |
| settle.settle_20_100_fast_mv | 0.00010627 | 3.8288e-07 | 9.1752e-05 | 1.1428e-05 |
| settle.settle_160_12p5_slow_mv | 0.0030781 | 0.00010511 | 0.012628 | 4.8287e-06 |
| settle.settle_160_12p5_fast_mv | 0.0031875 | 9.3434e-05 | 0.012584 | 2.7537e-06 |
| settle.settle_160_100_slow_mv | 1.0104e-08 | 4.5281e-08 | 5.1582e-08 | 3.2539e-08 |
| settle.settle_160_100_fast_mv | 4.01e-06 | 4.4214e-08 | 6.5203e-06 | 3.794e-08 |
| settle.settle_mv | 0.0031875 | 0.00010511 | 0.012628 | 1.1432e-05 |
| ddcc.idd | -0.00053461 | -0.00088827 | -0.00062101 | -0.0008278 |
| ddcc.vxend | 0.8517 | 0.84351 | 0.85155 | 0.93689 |
| ddcc.vyend | 0.85498 | 0.85514 | 0.85498 | 0.94507 |
| ddcc.y_to_x_gain | 0.9735 | 0.93083 | 0.96697 | 0.97214 |
| ddcc.y_to_x_phase_deg | -2.3145 | -1.9426 | -1.8679 | -2.7291 |
| ddcc.z_plus_gain | 1.0029 | 1.0252 | 1.0027 | 1.0366 |
| ddcc.z_plus_phase_deg | -1.1201 | -2.3964 | -1.0266 | -2.4132 |
| ddcc.z_minus_gain | 1.3491 | 1.3986 | 1.3484 | 1.4201 |
| ddcc.z_minus_phase_deg | -2.4098 | -3.6517 | -2.1849 | -3.8713 |
| ddcc.x_offset_mv | -3.2787 | -11.63 | -3.4306 | -8.171 |
| ddcc.idd_ua | 534.62 | 888.27 | 621.01 | 827.8 |
| ddcc.input_range_mv | 56.143 | 13.195 | 49.37 | 23.57 |
