# Mismatch split at tt

Written by `python3 runs/mismatch_split.py`, which ran `signoff sim build/mismatch_split/split.toml split --corner tt --samples 0 --schematic --out build/mismatch_split/out` on the schematic. Each MOS threshold was moved by one sigma of the kit's mismatch model, one device at a time, and the table gives the shift of lp against vcm and of f0 at the default biases. The sums are root-sum-square over all devices and assume independent, linear contributions. Passive mismatch is left out: one res_high_po unit of R1 has a sigma of 0.34 % and one MIM unit 0.013 %.

Nominal: lp offset 1.50 mV, f0 9.6261 MHz. Root-sum-square of the shifts: lp offset 13.65 mV, f0 2.289 %.

## Largest contributors to the lp offset

| device | sigma of Vth (mV) | shift (mV) | share of the variance |
|---|---|---|---|
| xdut.xcore.xddcc.xmnl2 | 1.93 | +6.754 | 24.5 % |
| xdut.xcore.xddcc.xmnl1 | 1.93 | -6.735 | 24.4 % |
| xdut.xcore.xddcc.xmf1 | 0.96 | -4.746 | 12.1 % |
| xdut.xcore.xddcc.xmf2 | 0.96 | +4.597 | 11.3 % |
| xdut.xcore.xcccii2.xm10 | 4.55 | +2.194 | 2.6 % |
| xdut.xcore.xddcc.xmtb1 | 0.81 | -1.912 | 2.0 % |
| xdut.xcore.xddcc.xm1b | 1.93 | -1.901 | 1.9 % |
| xdut.xcore.xddcc.xm1a | 1.93 | -1.901 | 1.9 % |
| xdut.xcore.xddcc.xm2a | 1.93 | +1.899 | 1.9 % |
| xdut.xcore.xddcc.xm2b | 1.93 | +1.899 | 1.9 % |
| xdut.xcore.xddcc.xmta1 | 0.81 | -1.898 | 1.9 % |
| xdut.xcore.xddcc.xmta2 | 0.81 | +1.845 | 1.8 % |

## Largest contributors to the f0

| device | sigma of Vth (mV) | shift (%) | share of the variance |
|---|---|---|---|
| xdut.xcore.xcccii1.xm10 | 4.55 | +1.515 | 43.8 % |
| xdut.xcore.xcccii1.xm20 | 1.41 | +0.833 | 13.3 % |
| xdut.xcore.xcccii1.xm22 | 1.41 | -0.775 | 11.5 % |
| xdut.xbias.xm1 | 0.86 | +0.491 | 4.6 % |
| xdut.xbias.xm2 | 0.86 | -0.488 | 4.5 % |
| xdut.xcore.xcccii1.xm3 | 1.62 | +0.402 | 3.1 % |
| xdut.xcore.xcccii1.xm12 | 1.15 | -0.385 | 2.8 % |
| xdut.xcore.xcccii1.xm5 | 0.79 | +0.382 | 2.8 % |
| xdut.xcore.xcccii1.xm1 | 0.81 | -0.359 | 2.5 % |
| xdut.xcore.xcccii1.xm13 | 1.09 | +0.351 | 2.4 % |
| xdut.xcore.xcccii2.xm26 | 1.99 | +0.233 | 1.0 % |
| xdut.xcore.xcccii1.xm11 | 0.69 | -0.203 | 0.8 % |
