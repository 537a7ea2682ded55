# Mismatch split at tt

Written by `python3 runs/mismatch_split.py`, which ran `signoff sim build/mismatch_split/mismatch_split.toml mismatch_split --corner tt --samples 0 --schematic --out build/mismatch_split/out` on the schematic of the tree bd1aab2. Each MOS threshold was moved by one sigma of the kit's mismatch model, one device at a time, and the table gives the shift of lp against vcm and of f0 at the default biases. The sums are root-sum-square over all devices and assume independent, linear contributions. Passive mismatch is left out: one res_high_po unit of R1 has a sigma of 0.34 % and one MIM unit 0.013 %.

Nominal: lp offset 2.99 mV, f0 9.5430 MHz. Root-sum-square of the shifts: lp offset 15.41 mV, f0 2.474 %.

## Largest contributors to the lp offset

| device | sigma of Vth (mV) | shift (mV) | share of the variance |
|---|---|---|---|
| xdut.xcore.xddcc.xmnl2 | 1.93 | +7.105 | 21.3 % |
| xdut.xcore.xddcc.xmnl1 | 1.93 | -7.086 | 21.1 % |
| xdut.xcore.xddcc.xmf1 | 0.93 | -4.855 | 9.9 % |
| xdut.xcore.xddcc.xmf2 | 0.93 | +4.731 | 9.4 % |
| xdut.xcore.xddcc.xn1 | 1.99 | -3.798 | 6.1 % |
| xdut.xcore.xddcc.xnzp | 1.99 | +3.616 | 5.5 % |
| xdut.xcore.xddcc.xmtb1 | 0.74 | -2.250 | 2.1 % |
| xdut.xcore.xddcc.xp1 | 2.84 | -2.227 | 2.1 % |
| xdut.xcore.xcccii2.xm10 | 4.55 | +2.191 | 2.0 % |
| xdut.xcore.xddcc.xmtb2 | 0.74 | +2.179 | 2.0 % |
| xdut.xcore.xddcc.xpzp | 2.84 | +2.175 | 2.0 % |
| xdut.xcore.xddcc.xm1a | 1.93 | -1.900 | 1.5 % |

## Largest contributors to the f0

| device | sigma of Vth (mV) | shift (%) | share of the variance |
|---|---|---|---|
| xdut.xcore.xcccii1.xm10 | 4.55 | +1.505 | 37.0 % |
| xdut.xcore.xcccii1.xm20 | 1.41 | +0.825 | 11.1 % |
| xdut.xcore.xcccii1.xm22 | 1.41 | -0.773 | 9.8 % |
| xdut.xcore.xddcc.xnzp | 1.99 | -0.598 | 5.9 % |
| xdut.xcore.xddcc.xn1 | 1.99 | +0.566 | 5.2 % |
| xdut.xbias.xm2 | 0.86 | -0.490 | 3.9 % |
| xdut.xbias.xm1 | 0.86 | +0.488 | 3.9 % |
| xdut.xcore.xcccii1.xm3 | 1.62 | +0.398 | 2.6 % |
| xdut.xcore.xcccii1.xm12 | 1.15 | -0.389 | 2.5 % |
| xdut.xcore.xcccii1.xm5 | 0.79 | +0.378 | 2.3 % |
| xdut.xcore.xddcc.xpzp | 2.84 | +0.371 | 2.3 % |
| xdut.xcore.xcccii1.xm1 | 0.81 | -0.361 | 2.1 % |
