# Crossing corners

Written by `python3 runs/crossings.py`, which ran `signoff sim runs/crossings.toml ac cccii ddcc power settle --corner x_ss_cold,x_ff_hot_low_supply,x_ss_passives_low,x_ff_passives_high --samples 0 -j 3 --out build/crossings` on the extracted core, with the bias block and the cccii bench's CCCII schematic, of the tree d43826d (exit status 1). The corners are those of runs/crossings.toml:

| corner | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| x_ss_cold | ss | 1.71 | -40 | typical |
| x_ff_hot_low_supply | ff | 1.71 | 85 | low |
| x_ss_passives_low | ss | 1.71 | -40 | low |
| x_ff_passives_high | ff | 1.89 | 85 | high |

Benches: ac (whole filter at the default biases), cccii (one CCCII at IB = 40, 80 and 160 uA), ddcc (the DDCC with R1 and its loads), power (supply power and bias pin headroom), settle (power-up, burst and quiet at the four bias ends and the default biases).

Runs that printed no figures, so the bench failed there, with what signoff printed:

- settle at x_ss_passives_low: the post of bench settle exited with 1: measure settle: /work/main/build/crossings/spec/settle/x_ss_passives_low/settle_160_12.5_slow.raw: bp swings 189.4 mVpp in the burst, under half of the 467.1 mVpp that the ac gain of 2.34 at f0 gives; see build/crossings/spec/settle/x_ss_passives_low/post.log

## Rows

Every row of the sign-off configuration whose bench ran, at these corners, from the run's values.csv. f0_typical and power are bound to tt alone in the specification and are printed for reference only.

| row | limit | x_ss_cold | x_ff_hot_low_supply | x_ss_passives_low | x_ff_passives_high |
|---|---|---|---|---|---|
| f0_typical | 9 to 11 MHz | 9.355 | 10.69 | 11.42, *missed* | 7.719, *missed* |
| passband | <= 1 dB | 0.04575 | 0.08185 | 0.1535 | 0.1021 |
| f0 | 7 to 13 MHz | 9.355 | 10.69 | 11.42 | 7.719 |
| power | <= 3.3 mW | 2.485 | 3.444, *missed* | 2.632 | 3.752, *missed* |
| return_balance | <= -40 dB | -48.59 | -43.58 | -48.58 | -46.28 |
| cccii_headroom | >= 50 mV | 23.19, *missed* | -183.7, *missed* | 23.19, *missed* | -188.8, *missed* |
| ib1_headroom | >= 300 mV | 1017 | 1096 | 1017 | 1279 |
| ib2_headroom | >= 300 mV | 1053 | 1145 | 1053 | 1326 |
| passband_q | <= 1 dB |  |  |  |  |
| ddcc_headroom | >= 50 mV | 70.88 | 53.64 | 57.72 | 57.41 |

## Figures

| figure | x_ss_cold | x_ff_hot_low_supply | x_ss_passives_low | x_ff_passives_high |
|---|---|---|---|---|
| ac.f0_mhz | 9.3548 | 10.688 | 11.417 | 7.7187 |
| ac.q | 1.0019 | 1.0115 | 1.1091 | 0.80676 |
| ac.bp_peak_db | -4.9497 | -4.3684 | -3.2442 | -7.9675 |
| ac.lp_db | -0.045746 | -0.044421 | -0.038581 | -0.06838 |
| ac.hp_db | 0.013484 | -0.081854 | 0.1535 | -0.10211 |
| ac.gain_err_db | 0.045746 | 0.081854 | 0.1535 | 0.10211 |
| ac.vcm_db | -48.595 | -43.577 | -48.579 | -46.283 |
| power.power | 0.002485 | 0.0034436 | 0.0026322 | 0.0037517 |
| power.pin1 | 1.0166 | 1.096 | 1.0169 | 1.2789 |
| power.pin2 | 1.0525 | 1.1449 | 1.0527 | 1.3259 |
| power.power_mw | 2.485 | 3.4436 | 2.6322 | 3.7517 |
| power.ib1_headroom_mv | 1016.6 | 1096 | 1016.9 | 1278.9 |
| power.ib2_headroom_mv | 1052.5 | 1144.9 | 1052.7 | 1325.9 |
| cccii.rx_ohm | 428.87 | 441.77 | 428.87 | 424.82 |
| cccii.rx40_ohm | 717.46 | 707.48 | 717.46 | 681.98 |
| cccii.rx160_ohm | 283.78 | 293.14 | 283.78 | 275.74 |
| cccii.offset_mv | -75.214 | -401.29 | -75.214 | -403.67 |
| cccii.offset40_mv | -71.168 | -396.83 | -71.168 | -399.29 |
| cccii.offset80_mv | -69.773 | -396.02 | -69.773 | -398.58 |
| cccii.spare_mv | 23.191 | -183.65 | 23.191 | -188.84 |
| cccii.spare20_mv | 25.043 | -41.043 | 25.043 | -47.07 |
| cccii.spare160_mv | 42.52 | -167.52 | 42.52 | -173.49 |
| cccii.spare188_mv | 23.191 | -183.65 | 23.191 | -188.84 |
| cccii.share_ratio | 1.0034 | 1.0759 | 1.0034 | 1.0784 |
| cccii.share40_ratio | 1.1334 | 1.1426 | 1.1334 | 1.1442 |
| cccii.hd2x_db | -39.315 | -71.704 | -39.315 | -80.98 |
| cccii.hd2x40_db | -49.527 | -43.925 | -49.527 | -43.608 |
| cccii.beta_p | 0.99426 | 1.0166 | 0.99426 | 1.021 |
| cccii.beta_n | 0.96822 | 1.0261 | 0.96822 | 1.0377 |
| cccii.alpha | 0.88654 | 0.90956 | 0.88654 | 0.9198 |
| cccii.beta_err_pct | 4.814 | 6.774 | 4.814 | 8.0807 |
| cccii.cz_ff | 264.29 | 265.12 | 264.29 | 263.06 |
| cccii.rz_kohm | 144.33 | 115.94 | 144.33 | 121.37 |
| cccii.cy_ff | 21.625 | 23.164 | 21.625 | 20.586 |
| cccii.idd_ua | 442.04 | 594.88 | 442.04 | 620.08 |
| cccii.gx_phase_deg | -1.0546 | -1.2322 | -1.0546 | -1.2206 |
| cccii.zp_phase_deg | -1.5529 | -2.3406 | -1.5529 | -2.2676 |
| cccii.zn_phase_deg | -2.679 | -3.9208 | -2.679 | -3.8055 |
| cccii.zp_error_pct | 2.7586 | 4.4299 | 2.7586 | 4.5032 |
| cccii.zn_error_pct | 5.5981 | 7.3903 | 5.5981 | 7.7209 |
| cccii.gx_phase40_deg | -1.4516 | -1.6481 | -1.4516 | -1.6045 |
| cccii.zp_phase40_deg | -2.5445 | -3.4437 | -2.5445 | -3.3212 |
| cccii.zn_phase40_deg | -4.387 and 2 more | -5.7858 and 2 more | -4.387 and 2 more | -5.5783 and 2 more |
| settle.settle_20_12p5_slow_mv | 6.099e-07 | 0.00010739 |  | 2.7242e-08 |
| settle.settle_20_12p5_fast_mv | 1.6917e-06 | 4.1823e-05 |  | 3.0159e-06 |
| settle.settle_20_100_slow_mv | 9.2682e-08 | 6.1824e-09 |  | 3.6615e-08 |
| settle.settle_20_100_fast_mv | 1.4821e-07 | 6.6587e-09 |  | 3.302e-08 |
| settle.settle_160_12p5_slow_mv | 2.2103e-05 | 3.2875e-05 |  | 9.7245e-08 |
| settle.settle_160_12p5_fast_mv | 9.7304e-05 | 2.8021e-05 |  | 4.6877e-05 |
| settle.settle_160_100_slow_mv | 1.5812e-07 | 1.1523e-08 |  | 4.3992e-09 |
| settle.settle_160_100_fast_mv | 5.0902e-07 | 1.3069e-08 |  | 7.4973e-09 |
| settle.settle_80_40_slow_mv | 1.0671e-05 | 5.905e-09 |  | 5.3682e-09 |
| settle.settle_80_40_fast_mv | 1.4905e-05 | 1.9483e-08 |  | 4.9429e-09 |
| settle.settle_mv | 9.7304e-05 | 0.00010739 |  | 4.6877e-05 |
| settle.settle_burst_ratio | 0.51101 | 0.70949 |  | 0.86981 |
| settle.settle_from_op_mv | 5.3681e-08 | 2.2029e-06 |  | 1.4295e-06 |
| ddcc.idd | -0.00052323 | -0.00084257 | -0.00060749 | -0.00077908 |
| ddcc.vxend | 0.85147 | 0.84363 | 0.85131 | 0.93685 |
| ddcc.vyend | 0.85496 | 0.85509 | 0.85495 | 0.94503 |
| ddcc.y_to_x_gain | 0.97308 | 0.93282 | 0.96637 | 0.97516 |
| ddcc.y_to_x_phase_deg | -3.4218 | -2.983 | -2.8585 | -3.8355 |
| ddcc.z_plus_gain | 0.98676 | 0.98878 | 0.98551 | 0.99702 |
| ddcc.z_plus_phase_deg | 0.57125 | -0.46149 | -0.043586 | 1.6174 |
| ddcc.z_minus_gain | 1.314 | 1.3266 | 1.3114 | 1.344 |
| ddcc.z_minus_phase_deg | -4.44 | -4.7855 | -4.3065 | -3.7771 |
| ddcc.x_offset_mv | -3.4841 | -11.463 | -3.6378 | -8.1778 |
| ddcc.idd_ua | 523.23 | 842.57 | 607.49 | 779.08 |
| ddcc.input_range_mv | 46.397 | 12.877 | 41.185 | 24.343 |
| ddcc.spare_mv | 70.884 | 53.638 | 57.717 | 57.413 |
