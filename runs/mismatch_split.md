# Mismatch split at tt

Written by `python3 runs/mismatch_split.py`, which ran `signoff sim build/mismatch_split/split.toml split --corner tt --samples 0 --schematic --out build/mismatch_split/out` on the schematic of the tree c47b65d. Each MOS threshold was moved by one sigma of the kit's mismatch model, one device at a time, and the table gives the shift of lp against vcm and of f0 at the default biases. The sums are root-sum-square over all devices and assume independent, linear contributions. Passive mismatch is left out: one res_high_po unit of R1 has a sigma of 0.34 % and one MIM unit 0.013 %.

Nominal: lp offset 2.85 mV, f0 9.5505 MHz. Root-sum-square of the shifts: lp offset 15.13 mV, f0 2.476 %.

## Largest contributors to the lp offset

| device | sigma of Vth (mV) | shift (mV) | share of the variance |
|---|---|---|---|
| xdut.xcore.xddcc.xmnl2 | 1.93 | +6.788 | 20.1 % |
| xdut.xcore.xddcc.xmnl1 | 1.93 | -6.767 | 20.0 % |
| xdut.xcore.xddcc.xmf1 | 0.93 | -4.889 | 10.4 % |
| xdut.xcore.xddcc.xmf2 | 0.93 | +4.745 | 9.8 % |
| xdut.xcore.xddcc.xn1 | 1.99 | -3.772 | 6.2 % |
| xdut.xcore.xddcc.xnzp | 1.99 | +3.592 | 5.6 % |
| xdut.xcore.xddcc.xmtb1 | 0.74 | -2.257 | 2.2 % |
| xdut.xcore.xddcc.xp1 | 2.84 | -2.239 | 2.2 % |
| xdut.xcore.xcccii2.xm10 | 4.55 | +2.191 | 2.1 % |
| xdut.xcore.xddcc.xpzp | 2.84 | +2.189 | 2.1 % |
| xdut.xcore.xddcc.xmtb2 | 0.74 | +2.172 | 2.1 % |
| xdut.xcore.xddcc.xm1a | 1.93 | -1.901 | 1.6 % |

## Largest contributors to the f0

| device | sigma of Vth (mV) | shift (%) | share of the variance |
|---|---|---|---|
| xdut.xcore.xcccii1.xm10 | 4.55 | +1.505 | 37.0 % |
| xdut.xcore.xcccii1.xm20 | 1.41 | +0.826 | 11.1 % |
| xdut.xcore.xcccii1.xm22 | 1.41 | -0.773 | 9.8 % |
| xdut.xcore.xddcc.xnzp | 1.99 | -0.585 | 5.6 % |
| xdut.xcore.xddcc.xn1 | 1.99 | +0.550 | 4.9 % |
| xdut.xbias.xm2 | 0.86 | -0.490 | 3.9 % |
| xdut.xbias.xm1 | 0.86 | +0.488 | 3.9 % |
| xdut.xcore.xddcc.xpzp | 2.84 | +0.406 | 2.7 % |
| xdut.xcore.xcccii1.xm3 | 1.62 | +0.398 | 2.6 % |
| xdut.xcore.xcccii1.xm12 | 1.15 | -0.389 | 2.5 % |
| xdut.xcore.xddcc.xp1 | 2.84 | -0.387 | 2.4 % |
| xdut.xcore.xcccii1.xm5 | 0.79 | +0.378 | 2.3 % |
