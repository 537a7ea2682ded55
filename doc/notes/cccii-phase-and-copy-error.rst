CCCII phase lag and copy error at 10 MHz
========================================

Three filter rows hang on how fast the CCCII is. HP at 5 f0 rises with the lag of CCCII2's Y-to-Z- path, because qn carries the damping term into the DDCC and any lag there turns into a real part that adds to the high-pass gain. The same lag moves f0 with IB2. The vcm pin sees whatever part of each X current does not come back through Z- (CCCII1) or through R2 (CCCII2), so it sees the copy error of Z- against X. CCCII2 runs at 40 uA and CCCII1 at 80 uA at the default biases, so the cccii bench now prints both currents. Per 10 MHz figure it gives the phase of the X current against Y (gx_phase_deg), of each Z current against X (zp_phase_deg, zn_phase_deg) and the copy error as the magnitude of 1 - i_Z/i_X, gain and phase together (zp_error_pct, zn_error_pct). Names with 40 in them are at 40 uA. The Y-to-Z phase is gx plus zp or zn.

Where the lag comes from
------------------------

We put zero-volt sources in the drains of the X stage and of every mirror output in a scratch copy of the cell and read each current's phase against Y at 10 MHz, with the cccii bench's sources at tt (schematic, sign-off models and start-up file). For the committed cell:

==============================================  ======  ======
stage (lag it adds, degrees)                    40 uA   80 uA
==============================================  ======  ======
XM11 follower and XM12 (drain of XM12)          3.27    1.92
XM10 follower and XM13 (drain of XM13)          2.95    2.11
X current against the X-stage drains (lead)     -0.95   -0.62
top mirror, XM14 to XM16                        0.98    0.65
bottom mirror, XM20 to XM22                     0.76    0.40
each Z+ output cascode                          0.53    0.35
Z- turn-round, XM26 to XM28                     0.91    0.49
Z- turn-round, XM30 to XM32                     1.45    0.93
==============================================  ======  ======

The followers' output poles are the largest part, and at 40 uA they alone use more than the 2.5 degrees that the filter can afford. The X current leads its own drains because the gate-source currents of XM12 and XM13 flow into X and are not copied, which is part of the copy error. Z- then passes two mirrors where Z+ passes one.

What the committed cell changes
-------------------------------

The followers carry twice the current of the first sizing (3/4 IB into XM11 and 5/4 IB out of XM10), with XM10 and XM11 doubled at the same current density, so the loop current and its temperature balance stay where they were. The follower sources keep their widths (XM2 135/1 against a denser XM1 180/1, XM6 240/1), because a wider XM2 puts its drain capacitance back on yp. The NMOS sink reference runs at IB/4 (XM3 45/1, XM5 48/1) instead of IB/16, which halves its mismatch. The mirror cascodes are L = 0.5 instead of 0.75 and 1, since their source nodes cost 1 to 2 degrees each at 40 uA. The top mirror is slightly denser (XM14 48/0.35) with a wider cascode (XM15 100/0.5), which brings the Z+ gain at ff_hot from 1.024 to 1.006 with the shorter cascodes. XM28 and XM32 are 2.5 % short of twice their diodes, which moves the Z- gain at 1 MHz from 1.041 to 1.011 at tt.

Results
-------

cccii bench, `signoff sim signoff/sasbiq.toml cccii --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` on commit 15db92d (schematic). Phases are Y to Z+ and Y to Z- at 10 MHz in degrees, errors are zp_error and zn_error in percent.

=========  =====  =====  =====  =====  ===========  ===========  =========  =========  =====  =====
corner     rx40   rx80   rx160  spare  Y-Z+, Y-Z-   Y-Z+, Y-Z-   errors     errors     idd    beta_n
                                       80 uA        40 uA        80 uA      40 uA
=========  =====  =====  =====  =====  ===========  ===========  =========  =========  =====  =====
tt         715    424    264    139.6  -2.99 -3.97  -4.66 -6.34  3.1, 4.7   4.9, 8.1   542    1.011
ss_cold    805    457    289    61.6   -3.01 -3.97  -4.70 -6.46  2.7, 4.3   4.5, 7.5   437    0.993
ss_hot     700    425    280    75.3   -3.32 -4.35  -5.14 -6.90  3.1, 4.8   4.9, 8.1   589    1.007
ff_cold    753    432    256    199.0  -2.65 -3.58  -4.22 -5.86  3.1, 4.6   5.0, 8.3   483    1.017
ff_hot     686    421    267    204.8  -3.61 -4.82  -5.30 -7.18  3.9, 6.2   5.7, 9.7   645    1.016
=========  =====  =====  =====  =====  ===========  ===========  =========  =========  =====  =====

Rx in Ohm, spare in mV at 160 uA, idd in uA at 80 uA. The first sizing read -4.13 and -5.23 degrees at 80 uA and tt, -6.38 and -8.26 at 40 uA, and copy errors of 3.3 and 6.0 % at 80 uA, 5.4 and 9.9 % at 40 uA (the same bench on commit 85a1a1d, with the 40 uA figures and the copy errors from the scratch copy above). The 40 to 80 uA offset step stays at 4.4 to 7.5 mV and Rx at 80 uA within 421 to 457 Ohm.

In the whole filter, `signoff sim signoff/sasbiq.toml ac qtune settle power tune stab bandwidth bandwidth_default thd noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` on commit 15db92d (schematic) gives:

=========  =====  ==========  =======  =============  ============  ==========  ======
corner     f0     HP at 5 f0  vcm_db   f0 shift, IB2  Q at 12.5 uA  settle_mv   pm_deg
=========  =====  ==========  =======  =============  ============  ==========  ======
tt         9.63   1.49        -38.4    2.38           3.24          0.0001      48.0
ss_cold    7.75   1.25        -41.0    2.02           4.01          0.0048      55.8
ss_hot     7.96   1.55        -41.5    1.90           2.77          0.0001      50.5
ff_cold    11.74  1.40        -34.8    2.71           4.37          0.0018      46.4
ff_hot     11.27  1.41        -33.3    3.37           3.68          0.0015      51.6
=========  =====  ==========  =======  =============  ============  ==========  ======

f0 in MHz, HP in dB, shift in percent. Power at tt is 2.99 mW. The largest Q with IB1 = 160 uA is 8.41 (ff_cold) against 11.5 before, and the filter now settles at every corner and bias end, so the settle row and q_tuning_f0 are met. f0_tuning (2.23 to 2.47), q_tuning (8.1 to 10.4), thd, noise (281 uV at ff_hot) and both ddcc_bandwidth rows stay met.

With the DDCC replaced by the behavioural one (a scratch core, the ac bench's netlist otherwise, a 1 GOhm leak on its Z+ so that the operating point converges at the ff corners), HP at 5 f0 reads 0.74 (ss_cold) to 1.12 dB (ff_hot), 0.88 dB at tt, and vcm_db -33.8 (ff_hot) to -41.4 dB, -38.5 dB at tt. The first sizing read 1.06 dB and -36.6 dB at tt in the same kind of run.

Matching
--------

The mismatch split (`python3 runs/mismatch_split.py`, tt, schematic) moves each threshold by one sigma. Summed root-sum-square over the devices of both CCCIIs, their part of the f0 spread fell from 2.83 % to 2.17 % and their part of the lp offset from 5.74 to 4.65 mV (commits 85a1a1d and 15db92d). The whole filter reads 2.29 % and 13.65 mV against 2.92 % and 14.06 mV.

=====================  ==============  ==============
CCCII1 device          f0, before (%)  f0, after (%)
=====================  ==============  ==============
XM10                   2.16            1.52
XM20                   0.85            0.83
XM22                   0.79            0.78
XM5                    0.78            0.38
XM3                    0.69            0.40
XM12                   0.37            0.39
=====================  ==============  ==============

The sink reference at IB/4 halved the share of XM3 and XM5. XM10 only grows with its current (CCCII follower area), and the bottom mirror XM20 to XM22 runs in weak inversion because XM13's drain room allows nothing denser, so a one-sigma threshold step there moves the bottom half of the Z+ copy by about 3.5 % (by hand, from gm/I near 25 per volt). Growing that mirror at the same density would slow it in proportion, so the 1.2 % that the CCCIIs were to reach is missed.

Attempts
--------

=  ========================================  ==============================================================  ==================================
#  change                                    figures (tt unless stated)                                      outcome
=  ========================================  ==============================================================  ==================================
1  mirrors two to three times denser,        Y-Z+ -2.21, Y-Z- -2.81 deg at 80 uA, -3.40 and -4.38 at 40 uA,  rejected, see CCCII mirror density
   cascodes L = 0.35, XM12 and XM13 smaller  spare 24.5 mV at ss_hot, Rx 450 to 801 Ohm at 80 uA,            and headroom
                                             Z- gain 1.065 at ff_hot
2  XM10 80/0.25 for matching,                offset steps of 22 to 31 mV from 40 to 80 uA,                   rejected, see CCCII follower area
   XM11 re-trimmed                           Rx 384 to 510 Ohm
3  capacitors from y into the Z-output       about 0.2 deg of lead with 100 to 250 fF, cancelling            dropped
   cascode sources and turn-round diodes     the lag needs picofarads on y
4  followers at twice the current,           -3.02 and -4.00 deg at 80 uA, -4.71 and -6.40 at 40 uA          kept, base of the committed cell
   sink at IB/4, L = 0.5 cascodes
5  4 with dense turn-round mirrors           -2.76 and -3.32 deg at 80 uA, errors 2.9 and 3.5 %,             rejected, see CCCII2 and the
   and XM13 140/0.42                         DDCC loop margin 44.5 deg at ff_cold                            DDCC loop margin
6  4 with a top-mirror fix and the Z- trim   the committed cell, table above                                 committed
7  150 Ohm between the X stage and x         Rx 854, 594, 445 Ohm at 40, 80, 160 uA (IB^-0.5),               not taken yet
                                             572 to 627 Ohm over the corners at 80 uA,
                                             phase within 0.1 deg
=  ========================================  ==============================================================  ==================================

Attempts 1 to 5 and 7 are from the scratch copy of the cccii bench, at all five corners, schematic, and the loop margin of attempt 5 from the stab bench (CCCII2 and the DDCC loop margin). Attempt 7 would flatten the Rx law without costing headroom, but it needs C2 and R2 moved again and its noise and the f0 tuning margin (f0 ratio near 1.7 by hand) checked in the filter, which this round did not do.

What stays missed
-----------------

Neither phase target (2.5 degrees) nor the 3 % copy error is met at 40 uA, and at 80 uA only the Z+ figures come close. At 40 uA the followers alone lag 3 degrees, and each further stage is a mirror whose density the headroom at ss_cold and 160 uA bounds (XM12 and XM13 keep 70 and 94 mV there), or a turn-round mirror that cannot be made faster without costing the DDCC loop its margin. The filter rows that follow, passband and return_balance, stay missed, with the figures in the table above.
