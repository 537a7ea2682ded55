CCCII loop sizing for a steady offset and Rx
============================================

The translinear loop of the CCCII is the two followers (XM10, XM11) against the X stage (XM12, XM13). With the loop NMOS in their own p-wells and every body on its source, the thresholds cancel around the loop, and what is left to size is how the X-stage current, its signal shares and the X-to-Y offset move with IB, temperature, process and supply.

X stage at equal gm/I
---------------------

XM12 and XM13 carry the same idle current, so they carry equal signal only at equal gm/I, and then the square terms of their laws cancel in the X current (CCCII equal signal shares). The pfet_01v8_lvt tops out near 19 per volt in weak inversion against 25 for the nfet_01v8_lvt, so XM13 runs sparse (300/0.5, about 0.3 uA/um at tt and 80 uA) and XM12 dense (27.6/0.5, about 3 uA/um). L = 0.5 gives XM12 the least Vgs for that gm/I, which matters because XM2 under XM11 only has vdd/2 - Vgs12 of room.

The cccii bench prints the two halves' signal currents as share_ratio (80 uA) and share40_ratio (40 uA), larger over smaller, from Y 25 mV either side of the level that zeroes the X current with X held. It also prints the second harmonic of the X current at that swing (hd2x_db, hd2x40_db), taken from the even part of the three points. 25 mV is about the band-pass swing at f0 with 100 mVpp at the input.

Offset against IB
-----------------

Working the loop through with a = 1/(gm/I) of each device gives the slope of the offset against ln(IB) as

    (a11 a13 - a10 a12) / (a12 + a13)

so with a12 = a13 the offset holds when the followers run at equal gm/I. The followers carry 5/4 IB (XM10, 8/0.18, out of XM6) and IB/2 (XM11, 230/0.5, into XM2), and at these densities their gm/I come close, which the first release had to buy with a dense XM10 against a sparse XM11 of unequal X-stage halves. The step from 40 to 80 uA is now -1.8 to +3.1 mV over the corners (4.4 to 7.5 mV before), which is also the difference that reaches qn as (R2/Rx2) times the offset of CCCII1 at 80 uA against CCCII2 at 40 uA.

Rx over the corners
-------------------

Followers denser than the X stage make the loop current rise with temperature, which offsets the fall of gm/I, so Rx stays flat over temperature. With both halves near 16 to 18 per volt the sum of gm/I is lower than before, so the cell needs more loop current for the same Rx, and the power budget does not allow all of it. Rx at 80 uA is 420 Ohm at tt against 369 Ohm before, with the same supply current (529 uA against 542 uA at tt), and it spreads from 404 to 436 Ohm over the corners (1.080 against 1.088 before). f0 falls to 9.05 MHz at tt with the capacitors of the core unchanged, and its spread over the corners is 1.568, so C1 and C2 scaled down together by about 4.5 % center it in the 7.35 to 12.4 MHz window again (see Filter below).

Result
------

cccii bench, ``signoff sim signoff/sasbiq.toml cccii --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0`` on commit 041e686 (after) and on the cell of commit 04cba45 with the same bench (before), both schematic. Rx in Ohm, offsets and spare in mV, idd in uA at 80 uA, second harmonic in dB at 25 mV of Y swing.

=========  ==========  ==========  ===========  =============  =============  ===============  ===========
corner     rx80        rx40        offset step  share 80, 40   hd2x 80, 40    spare            idd
           after/bef.  after/bef.  80 - 40      after          after          after            after
=========  ==========  ==========  ===========  =============  =============  ===============  ===========
tt         420 / 369   684 / 659   1.07         1.051, 1.143   -49.5, -44.6   13.5 (XM30)      529
ss_cold    422 / 401   708 / 750   1.06         1.010, 1.124   -38.5, -51.9   21.5 (XM2)       449
ss_hot     436 / 370   696 / 645   -1.81        1.018, 1.070   -43.0, -69.4   1.7 (XM2)        555
ff_cold    404 / 376   686 / 697   3.13         1.100, 1.203   -68.2, -38.6   24.3 (XM30)      488
ff_hot     429 / 366   690 / 631   0.83         1.075, 1.142   -73.8, -43.7   -193.8 (XM15)    611
=========  ==========  ==========  ===========  =============  =============  ===============  ===========

With the same bench the cell of commit 04cba45 reads shares of 1.48 to 1.62 at 80 uA and 1.40 to 1.60 at 40 uA, a second harmonic of -26.1 to -29.8 dB at 80 uA and -25.8 to -30.2 dB at 40 uA, offset steps of 4.5 to 7.5 mV, supply currents of 437 to 645 uA, and a least margin of 20.3 (tt), 45.7 (ss_cold, XM6), -7.4 (ss_hot, XM31), 60.6 (ff_cold) and -233.6 mV (ff_hot, XM31). Rx at 80 uA spread from 366 to 401 Ohm (1.095).

The Z paths run a little slower and the copy errors at 40 uA grow, mostly through the wider top mirror. At tt and 80 uA the Y-to-Z+ and Y-to-Z- phases at 10 MHz read -3.04 and -4.30 degrees (gx plus zp or zn, -2.89 and -3.90 before), and the copy errors zp_error_pct and zn_error_pct 3.2 and 5.2 % (2.9 and 4.5 %). At 40 uA and tt they read -4.49 and -6.47 degrees (-4.27 and -5.94) and 5.4 and 9.2 % (4.7 and 7.8 %). The Y input capacitance halves (cy_ff 20.0 against 37.4 fF at tt).

Filter
------

The whole filter with the cell of commit 041e686 on the schematic, f0 from ``signoff sim signoff/sasbiq.toml ac --schematic`` at each corner, THD from the thd bench at that f0 with 100 mVpp (``--at amp=0.1 --at freq=F0``) for lp and from a scratch copy of it that also writes bp and hp, reading them with the same distortion routine.

=======  ============  ============  ============  ============  ===========  =======  ======  ======  ============
corner   f0 (MHz)      lp THD (dB)   bp THD (dB)   hp THD (dB)   f0 ratio     q_ratio  pm_deg  settle  vcm_db
         after, bef.   after, bef.   after, bef.   after, bef.   after, bef.  after    after   after   after, bef.
=======  ============  ============  ============  ============  ===========  =======  ======  ======  ============
tt       9.05, 9.59    -46.9, -32.2  -42.6, -32.5  -37.2, -26.6  2.01, 2.33   4.92     63.0    0.0000  -45.1, -43.5
ss_cold  7.52, 7.74    -40.4, -33.1  -41.7, -32.6  -36.2, -26.5  2.07, 2.43   5.58     71.3    0.0000  -43.8, -43.1
ss_hot   7.29, 7.90    -46.1, -36.0  -45.3, -35.1  -40.4, -29.3  1.93, 2.24   4.74     65.7    0.0001  -46.6, -45.5
ff_cold  11.42, 11.75  -46.2, -28.6  -40.5, -30.2  -34.1, -24.0  2.14, 2.47   5.56     60.6    0.0000  -42.7, -40.8
ff_hot   10.91, 11.56  -52.1, -32.6  -45.1, -36.1  -41.1, -28.3  2.01, 2.24   5.45     61.1    0.0000  -41.0, -41.8
=======  ============  ============  ============  ============  ===========  =======  ======  ======  ============

The worst of lp and bp at f0 with 100 mVpp is now -40.4 dB (ss_cold, lp) against -28.6 dB before (ff_cold, lp), so the -40 dB aim holds at every corner with 0.4 dB to spare at ss_cold and ff_cold. hp, which has no limit at f0, reads -34.1 to -41.1 dB. Power at tt is 3.223 mW (3.241 mW before, power bench). The f0 ratio falls from 2.24 to 1.93 at worst, because the X stage in moderate inversion gives a flatter Rx law, and q_tuning_f0 reads 0.31 to 0.56 %. The settle figures are in mV, and the ac, tune, qtune, stab and settle benches ran with ``--schematic`` at the five corners and power at tt. The before columns of f0, THD, the f0 ratio and power are the same benches on the cell of commit 04cba45; so is vcm_db, from the same ac runs, while q_ratio, pm_deg and settle were not rerun on it. The passband error (gain_err_db) reads 0.04 to 0.32 dB (0.07 to 0.35 dB before).

With the capacitors of the core unchanged f0 sits 5.6 % lower at tt and its corner spread is 1.568 (ff_cold over ss_hot), so ss_hot falls under the 7.35 MHz design floor. C1 and C2 scaled down together by about 4.5 % put the geometric centre of the corners at that of 7.35 to 12.4 MHz (7.63 to 11.95 MHz) and leave Q as it is.
