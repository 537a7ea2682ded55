# Mismatch split at tt

Written by `python3 runs/mismatch_split.py`, which ran `signoff sim build/mismatch_split/split.toml split --corner tt --samples 0 --schematic --out build/mismatch_split/out` on the schematic. Each MOS threshold was moved by one sigma of the kit's mismatch model, one device at a time, and the table gives the shift of lp against vcm and of f0 at the default biases. The sums are root-sum-square over all devices and assume independent, linear contributions. Passive mismatch is left out: one res_high_po unit of R1 has a sigma of 0.34 % and one MIM unit 0.013 %.

Nominal: lp offset 1.29 mV, f0 9.5818 MHz. Root-sum-square of the shifts: lp offset 14.06 mV, f0 2.922 %.

## Largest contributors to the lp offset

| device | sigma of Vth (mV) | shift (mV) | share of the variance |
|---|---|---|---|
| xdut.xcore.xddcc.xmnl2 | 1.93 | +6.758 | 23.1 % |
| xdut.xcore.xddcc.xmnl1 | 1.93 | -6.738 | 22.9 % |
| xdut.xcore.xddcc.xmf1 | 0.96 | -4.748 | 11.4 % |
| xdut.xcore.xddcc.xmf2 | 0.96 | +4.599 | 10.7 % |
| xdut.xcore.xcccii2.xm10 | 6.43 | +3.162 | 5.1 % |
| xdut.xcore.xcccii1.xm10 | 6.43 | -2.633 | 3.5 % |
| xdut.xcore.xddcc.xmtb1 | 0.81 | -1.912 | 1.8 % |
| xdut.xcore.xddcc.xm1b | 1.93 | -1.902 | 1.8 % |
| xdut.xcore.xddcc.xm1a | 1.93 | -1.902 | 1.8 % |
| xdut.xcore.xddcc.xm2a | 1.93 | +1.900 | 1.8 % |
| xdut.xcore.xddcc.xm2b | 1.93 | +1.900 | 1.8 % |
| xdut.xcore.xddcc.xmta1 | 0.81 | -1.899 | 1.8 % |

## Largest contributors to the f0

| device | sigma of Vth (mV) | shift (%) | share of the variance |
|---|---|---|---|
| xdut.xcore.xcccii1.xm10 | 6.43 | +2.156 | 54.4 % |
| xdut.xcore.xcccii1.xm20 | 1.41 | +0.852 | 8.5 % |
| xdut.xcore.xcccii1.xm22 | 1.41 | -0.791 | 7.3 % |
| xdut.xcore.xcccii1.xm5 | 1.58 | +0.778 | 7.1 % |
| xdut.xcore.xcccii1.xm3 | 2.30 | +0.690 | 5.6 % |
| xdut.xbias.xm2 | 0.86 | -0.488 | 2.8 % |
| xdut.xbias.xm1 | 0.86 | +0.487 | 2.8 % |
| xdut.xcore.xcccii1.xm12 | 1.15 | -0.369 | 1.6 % |
| xdut.xcore.xcccii1.xm13 | 1.09 | +0.350 | 1.4 % |
| xdut.xcore.xcccii1.xm1 | 0.57 | -0.302 | 1.1 % |
| xdut.xcore.xcccii1.xm11 | 0.97 | -0.276 | 0.9 % |
| xdut.xcore.xcccii2.xm10 | 6.43 | +0.268 | 0.8 % |
