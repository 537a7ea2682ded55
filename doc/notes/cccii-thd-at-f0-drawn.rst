CCCII THD at f0 on the drawn cell
=================================

The second harmonic of the X current cancels only while the XM12 and XM13 halves carry equal signal in phase (CCCII equal signal shares). The XM13 half is driven from yn, and yn is the slower of the two follower nodes. XM10 is dense, so its gm grows only as the square root of its current, and yn carries XM13's gate (300/0.5) and the drain of the follower sink XM6. At f0 the XM13 half therefore lags the XM12 half by a few degrees, and the layout adds to it. The drawn cell puts the fringe capacitance of XM13's gates to its own strips and of XM6's drains to its gates on yn, and it nearly doubles the Y-to-X phase at 10 MHz (from -1.41 to -2.55 degrees at 40 uA and tt, python3 runs/cccii_zlag.py on the cell and layout of commit eab7ae0).

With the cell of commit 041e686 drawn (commit eab7ae0), row thd_f0 read -39.87 dB on the extracted core at ff_cold (bp, CCCII2 at 40 uA) and -40.35 dB at ss_cold (lp), against -40.46 and -40.43 dB on the schematic. The row was missed by 0.13 dB.

Fix
---

The sink mirror XM5 to XM7 now runs at L = 0.5 with half the width (XM6 123/0.5, ten fingers of 12.3 um), which halves XM6's drain and overlap capacitance on yn at the same saturation voltage. At this length XM6 loses about 2 % of its current against the diode XM5, because it sits at a lower Vds, so it is 2.5 % wider than five times XM5 to keep Rx at 80 uA at 419.3 Ohm (tt). The Y-to-X phase at 10 MHz and 80 uA went from -1.32 to -1.10 degrees (cccii bench, tt).

========  ==================  ==================  ==================  ==================
corner    041e686 schematic   041e686 drawn       9b628cd schematic   9b628cd drawn
========  ==================  ==================  ==================  ==================
tt        -42.59              -42.55              -42.91              -43.05
ss_cold   -40.43              -40.35              -41.36              -41.52
ss_hot    -45.33              -46.21              -46.02              -47.43
ff_cold   -40.46              -39.87              -40.73              -40.23
ff_hot    -45.08              -45.34              -46.17              -46.09
========  ==================  ==================  ==================  ==================

Worst of lp and bp THD at f0 with 100 mVpp, in dB, from ``signoff sim signoff/sasbiq.toml thd_f0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0``, with ``--schematic`` for the schematic columns. The drawn columns simulate the extracted core (capacitance only). The row holds at every corner on both netlists, with 0.23 dB to spare at ff_cold on the drawn cell.

XM12 trimmed to 26.4/0.5 would move about 0.4 dB of margin from ss_cold to ff_cold (-40.60 and -40.97 dB on the schematic), but it raises Rx, and XM6 would then need 130 um, whose 13 um fingers do not fit between the taps of the bias row, and 11 uA more supply current. It was not taken.
