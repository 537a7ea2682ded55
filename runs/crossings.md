# Crossing corners

Written by `python3 runs/crossings.py`, which ran `signoff sim runs/crossings.toml ac cccii ddcc power settle --corner x_ss_cold,x_ff_hot_low_supply,x_ss_passives_low,x_ff_passives_high --samples 0 -j 2 --out build/crossings` on the schematic (exit status 1). The corners are those of runs/crossings.toml:

| corner | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| x_ss_cold | ss | 1.71 | -40 | typical |
| x_ff_hot_low_supply | ff | 1.71 | 85 | low |
| x_ss_passives_low | ss | 1.71 | -40 | low |
| x_ff_passives_high | ff | 1.89 | 85 | high |

Benches: ac (whole filter at the default biases), cccii (one CCCII at IB = 40, 80 and 160 uA), ddcc (the DDCC with R1 and its loads), power (supply power and bias pin headroom), settle (power-up, burst and quiet at the four bias ends).

## Rows

Every row of the sign-off configuration whose bench ran, held to its limit at these corners. f0_typical and power are bound to tt alone in the specification and are printed for reference only.

| row | x_ss_cold | x_ff_hot_low_supply | x_ss_passives_low | x_ff_passives_high |
|---|---|---|---|---|
| f0_typical |  |  |  |  |
| passband |  |  | 1.50888, *missed* |  |
| f0 |  |  |  |  |
| power |  |  |  | 3.23482 |
| return_balance |  | -31.8006, *missed* |  |  |
| cccii_headroom | 58.7892 |  |  |  |
| ib1_headroom | 1016.59 |  |  |  |
| ib2_headroom | 1052.52 |  |  |  |
| settle |  |  | 638.227, *missed* |  |

## Figures

| figure | x_ss_cold | x_ff_hot_low_supply | x_ss_passives_low | x_ff_passives_high |
|---|---|---|---|---|
| ac.f0_mhz | 9.1952 | 10.551 | 11.221 | 7.7071 |
| ac.q | 1.1951 | 1.2129 | 1.3648 | 0.88475 |
| ac.bp_peak_db | 2.279 | 2.62 | 4.1112 | -1.3067 |
| ac.lp_db | -0.0059001 | 0.0072674 | -0.0032958 | -0.01106 |
| ac.hp_db | 1.4529 | 1.0368 | 1.5089 | 1.412 |
| ac.gain_err_db | 1.4529 | 1.0368 | 1.5089 | 1.412 |
| ac.vcm_db | -36.459 | -31.801 | -33.09 | -37.752 |
| power.power | 0.0021281 | 0.0029658 | 0.0022579 | 0.0032348 |
| power.pin1 | 1.0166 | 1.096 | 1.0169 | 1.2789 |
| power.pin2 | 1.0525 | 1.1449 | 1.0527 | 1.3259 |
| power.power_mw | 2.1282 | 2.9658 | 2.2579 | 3.2348 |
| power.ib1_headroom_mv | 1016.6 | 1096 | 1016.9 | 1278.9 |
| power.ib2_headroom_mv | 1052.5 | 1144.9 | 1052.7 | 1325.9 |
| cccii.rx_ohm | 445.25 | 429 | 445.25 | 412.69 |
| cccii.rx40_ohm | 786.56 | 699.29 | 786.56 | 671.68 |
| cccii.rx160_ohm | 278.59 | 275.35 | 278.59 | 262.37 |
| cccii.offset_mv | -51.977 | -350.48 | -51.977 | -352.37 |
| cccii.offset40_mv | -61.481 | -363.1 | -61.481 | -364.64 |
| cccii.offset80_mv | -55.7 | -356.75 | -55.7 | -358.39 |
| cccii.spare_mv | 58.789 | 122.87 | 58.789 | 211.3 |
| cccii.beta_p | 1.0044 | 1.0048 | 1.0044 | 1.008 |
| cccii.beta_n | 1.015 | 1.0209 | 1.015 | 1.0285 |
| cccii.alpha | 0.78982 | 0.79685 | 0.78982 | 0.79953 |
| cccii.beta_err_pct | 3.0394 | 3.8157 | 3.0394 | 4.7036 |
| cccii.cz_ff | 276.4 | 274.29 | 276.4 | 270.7 |
| cccii.rz_kohm | 328.05 | 243.48 | 328.05 | 255.01 |
| cccii.cy_ff | 30.031 | 32.051 | 30.031 | 30.698 |
| cccii.idd_ua | 356.26 | 524.49 | 356.26 | 547.84 |
| cccii.gx_phase_deg | -2.6183 | -2.5157 | -2.6183 | -2.4509 |
| cccii.zp_phase_deg | -1.5927 | -2.634 | -1.5927 | -2.5666 |
| cccii.zn_phase_deg | -2.6619 | -3.8833 | -2.6619 | -3.7791 |
| settle.settle_20_12p5_slow_mv | 9.8579e-06 | 3.1172e-05 | 0.00018961 | 0.00013821 |
| settle.settle_20_12p5_fast_mv | 0.0052442 | 3.0692e-05 | 0.0046514 | 8.6773e-05 |
| settle.settle_20_100_slow_mv | 2.2591e-06 | 1.2118e-07 | 1.2532e-06 | 1.436e-05 |
| settle.settle_20_100_fast_mv | 5.681e-05 | 5.9718e-06 | 2.6676e-05 | 1.6637e-05 |
| settle.settle_160_12p5_slow_mv | 3.7987 | 564.7 | 214.76 | 0.0009273 |
| settle.settle_160_12p5_fast_mv | 1.0262 | 564.5 | 638.23 | 0.0009131 |
| settle.settle_160_100_slow_mv | 2.8589e-06 | 2.2598e-08 | 2.5595e-05 | 6.7017e-08 |
| settle.settle_160_100_fast_mv | 7.4393e-06 | 2.192e-08 | 2.1753e-05 | 1.227e-07 |
| settle.settle_mv | 3.7987 | 564.7 | 638.23 | 0.0009273 |
| ddcc.idd | -0.00045867 | -0.0006806 | -0.00053267 | -0.0006268 |
| ddcc.vxend | 0.85194 | 0.84154 | 0.85179 | 0.93586 |
| ddcc.vyend | 0.85499 | 0.85501 | 0.85499 | 0.94501 |
| ddcc.y_to_x_gain | 0.97414 | 0.9113 | 0.96997 | 0.95561 |
| ddcc.y_to_x_phase_deg | -2.7137 | -2.2716 | -2.2251 | -2.9846 |
| ddcc.z_plus_gain | 1.0044 | 1.0041 | 1.0041 | 1.0084 |
| ddcc.z_plus_phase_deg | -1.8483 | -2.5629 | -1.6655 | -2.5949 |
| ddcc.z_minus_gain | 1.0128 | 1.012 | 1.0123 | 1.0239 |
| ddcc.z_minus_phase_deg | -3.4924 | -4.3273 | -3.1407 | -4.2721 |
| ddcc.x_offset_mv | -3.0514 | -13.47 | -3.2036 | -9.1502 |
| ddcc.idd_ua | 458.67 | 680.6 | 532.67 | 626.8 |
| ddcc.input_range_mv | 66.64 | 8.0407 | 60.574 | 15.969 |
