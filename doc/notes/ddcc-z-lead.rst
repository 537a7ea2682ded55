DDCC Z+ lag and Q at low IB2
============================

The 0.7 um P sensing mirror (design note on the DDCC sensing cascodes at ff_hot) puts about four times the first release's gate area on the sensing node pd, and the Z+ copy lags more. On the extracted DDCC at tt the ddcc bench read z_plus_phase_deg = -3.12 against -1.63 before. A lag in the band-pass integrator raises Q, and most where Q is already high. On the extracted core Q at IB1 = 80 uA and IB2 = 12.5 uA rose from 3.33 to 3.67 at tt and from 4.57 to 5.23 at ff_cold, and hp at IB2 = 100 uA (row passband_q) rose by 0.2 to 0.8 dB at every corner.

The settle reader showed it first. In the 200 mVpp burst at f0 with IB1 = 160 uA and IB2 = 12.5 uA the DDCC's X current clips, before and after the change, and bp swings about as much as before. The reader holds that swing to at least half of what the ac gain at f0 predicts, and the higher Q raised the prediction: the ratio fell from 0.586 to 0.458 at tt and to 0.439 at ff_hot, so the settle row gave no figure.

A resistor between pd and the mirror's gates did not help. The mirror's first pole stays at gm over the whole node capacitance, and the resistor only adds a second one (scratch ddcc bench, Z+ phase -2.90, -2.91 and -2.93 degrees at tt for 0, 2 and 4 kOhm).

Fix
---

XCFF, a MIM capacitor of 8.5 by 8.5 um (about 0.15 pF) between X and Z+, gives Z+ a current that leads the X current. Its current reaches Z+ directly and once more through the sensing, since it leaves X, so its lead grows with frequency as the mirror's lag does. It is sized for R1 as drawn in the core, where the X current is about x / R1, and it must follow R1 if R1 changes. Z- has no such fix, because a capacitor from X can only lead the positive copy.

================================  ======  ======  ======  ======
Extracted core                    first   no      XCFF    XCFF
                                  release XCFF    7.5 um  8.5 um
================================  ======  ======  ======  ======
z_plus_phase_deg at tt            -1.63   -3.12   -1.65   -1.26
Q at IB2 = 12.5 uA, tt            3.33    3.67    3.35    3.28
Q at IB2 = 12.5 uA, ff_cold       4.57    5.23    4.66    4.53
passband_q, tt (dB)               0.82    1.61    1.02    0.87
passband_q, ff_hot (dB)           1.89    2.06    1.62    1.51
passband_q, ff_cold (dB)          0.76    1.57    1.07    0.94
return_balance, ff_cold (dB)      -41.71  -40.35  -41.10  -41.30
settle burst ratio, tt            0.586   0.458   0.566   0.592
settle burst ratio, ff_hot        not run 0.439   0.556   0.582
f0 at tt (MHz)                    9.559   9.437   9.370   9.353
================================  ======  ======  ======  ======

We took 8.5 um, which leaves Q at IB2 = 12.5 uA within 1.5 % under the first release's at every corner. passband_q is better than before at ff_hot and ss_hot and 0.04 to 0.18 dB worse at tt, ss_cold and ff_cold, inside 1 dB at every corner but ff_hot, which missed before as well. f0 at tt is 2.2 % lower, from the Z+ gain of 0.987 and the capacitor's share of the bp node.

The settle reader still refuses the same burst at ss_cold and ff_cold, and it did so before the change as well: the ratio of the swing to the predicted one reads 0.346 before and 0.326 after at ss_cold, and 0.430 before and 0.411 after at ff_cold. There the X current clips at a lower fraction of the swing that the ac gain predicts, and at ss_cold the longer sensing mirror lowers the sourced clamp from 74 to 50 uA (design note on the DDCC sensing cascodes at ff_hot). At ss_hot the ratio reads 0.681 after the change.

Figures: `signoff sim signoff/sasbiq.toml BENCH --corner CORNER --samples 0` for the ddcc, ac and settle benches, on the extracted core of this branch after the merge of the passives layout, with the first release's DDCC (cell and layout of commit 04cba45) put back for the first column, on commit de51a60 for the second, with XCFF of 7.5 um in an uncommitted build of the same tree for the third, and on commit 9fb8faa (8.5 um) for the last. passband_q is the ac bench's gain_err_db at IB2 = 100 uA, the larger of its two values.
