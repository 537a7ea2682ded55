# Mismatch split at tt

Written by `python3 runs/mismatch_split.py`, which ran `signoff sim build/mismatch_split/split.toml split --corner tt --samples 0 --schematic --out build/mismatch_split/out` on the schematic. Each MOS threshold was moved by one sigma of the kit's mismatch model, one device at a time, and the table gives the shift of lp against vcm and of f0 at the default biases. The sums are root-sum-square over all devices and assume independent, linear contributions. Passive mismatch is left out: one res_high_po unit of R1 has a sigma of 0.34 % and one MIM unit 0.013 %.

Nominal: lp offset 2.64 mV, f0 9.5585 MHz. Root-sum-square of the shifts: lp offset 14.26 mV, f0 2.912 %.

## Largest contributors to the lp offset

| device | sigma of Vth (mV) | shift (mV) | share of the variance |
|---|---|---|---|
| xdut.xcore.xddcc.xmnl2 | 1.93 | +6.791 | 22.7 % |
| xdut.xcore.xddcc.xmnl1 | 1.93 | -6.770 | 22.5 % |
| xdut.xcore.xddcc.xmf1 | 0.93 | -4.891 | 11.8 % |
| xdut.xcore.xddcc.xmf2 | 0.93 | +4.747 | 11.1 % |
| xdut.xcore.xcccii2.xm10 | 6.43 | +3.158 | 4.9 % |
| xdut.xcore.xcccii1.xm10 | 6.43 | -2.634 | 3.4 % |
| xdut.xcore.xddcc.xmtb1 | 0.74 | -2.258 | 2.5 % |
| xdut.xcore.xddcc.xmtb2 | 0.74 | +2.173 | 2.3 % |
| xdut.xcore.xddcc.xm1a | 1.93 | -1.901 | 1.8 % |
| xdut.xcore.xddcc.xm2a | 1.93 | +1.900 | 1.8 % |
| xdut.xcore.xddcc.xmta1 | 0.81 | -1.895 | 1.8 % |
| xdut.xcore.xddcc.xmta2 | 0.81 | +1.850 | 1.7 % |

## Largest contributors to the f0

| device | sigma of Vth (mV) | shift (%) | share of the variance |
|---|---|---|---|
| xdut.xcore.xcccii1.xm10 | 6.43 | +2.149 | 54.5 % |
| xdut.xcore.xcccii1.xm20 | 1.41 | +0.849 | 8.5 % |
| xdut.xcore.xcccii1.xm22 | 1.41 | -0.789 | 7.3 % |
| xdut.xcore.xcccii1.xm5 | 1.58 | +0.775 | 7.1 % |
| xdut.xcore.xcccii1.xm3 | 2.30 | +0.687 | 5.6 % |
| xdut.xbias.xm2 | 0.86 | -0.488 | 2.8 % |
| xdut.xbias.xm1 | 0.86 | +0.486 | 2.8 % |
| xdut.xcore.xcccii1.xm12 | 1.15 | -0.369 | 1.6 % |
| xdut.xcore.xcccii1.xm13 | 1.09 | +0.350 | 1.4 % |
| xdut.xcore.xcccii1.xm1 | 0.57 | -0.302 | 1.1 % |
| xdut.xcore.xcccii1.xm11 | 0.97 | -0.276 | 0.9 % |
| xdut.xcore.xcccii2.xm26 | 1.99 | +0.263 | 0.8 % |
