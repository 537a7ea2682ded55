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

Followers denser than the X stage make the loop current rise with temperature, which offsets the fall of gm/I, so Rx stays flat over temperature. With both halves near 16 to 18 per volt the sum of gm/I is lower than before, so the cell needs more loop current for the same Rx, and the power budget does not allow all of it. Rx at 80 uA is 419 Ohm at tt against 369 Ohm in the first release, with about the same supply current (531 uA against 542 uA at tt), and it spreads from 404 to 436 Ohm over the corners (1.080 against 1.088). f0 falls to 9.05 MHz at tt with the capacitors of the core unchanged, and its spread over the corners is 1.568, so C1 and C2 scaled down together by about 4.5 % center it in the 7.35 to 12.4 MHz window again (see Filter below).

Result
------

cccii bench, ``signoff sim signoff/sasbiq.toml cccii --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0`` on commit 9b628cd (after) and on commit 041e686 (before), both schematic. The cell of 9b628cd has the loop of 041e686 and its sink mirror XM5 to XM7 at L = 0.5 (CCCII THD at f0 on the drawn cell). Rx in Ohm, offsets and spare in mV, idd in uA at 80 uA, second harmonic in dB at 25 mV of Y swing.

=========  ==========  ==========  ==============  =============  =============  ===============  ==========
corner     rx80        rx40        offset step     share 80, 40   hd2x 80, 40    spare            idd
           after/bef.  after/bef.  after/bef.      after          after          after            after/bef.
=========  ==========  ==========  ==============  =============  =============  ===============  ==========
tt         419 / 420   682 / 684   1.10 / 1.07     1.056, 1.147   -50.4, -44.3   8.7 (XM30)       531 / 529
ss_cold    429 / 422   717 / 708   1.40 / 1.06     1.003, 1.133   -39.3, -49.5   23.2 (XM2)       442 / 449
ss_hot     436 / 436   694 / 696   -1.75 / -1.81   1.012, 1.074   -43.4, -65.0   0.6 (XM30)       558 / 555
ff_cold    404 / 404   685 / 686   3.16 / 3.13     1.105, 1.207   -62.4, -38.4   20.4 (XM30)      490 / 488
ff_hot     425 / 429   682 / 690   0.71 / 0.83     1.078, 1.144   -81.0, -43.6   -188.8 (XM15)    620 / 611
=========  ==========  ==========  ==============  =============  =============  ===============  ==========

Rx at 80 uA spreads from 404 to 436 Ohm (1.080, as before). At tt and 80 uA the Y-to-Z+ and Y-to-Z- phases at 10 MHz read -2.82 and -4.10 degrees (gx plus zp or zn, -3.04 and -4.30 on 041e686), and at 40 uA -4.22 and -6.22 degrees (-4.49 and -6.47). The copy errors zp_error_pct and zn_error_pct read 3.2 and 5.3 % at 80 uA and 5.6 and 9.6 % at 40 uA. The least margins and why row cccii_headroom stays missed are in CCCII mirror cascodes and their bias.

The first release's cell (commit 04cba45) read shares of 1.48 to 1.62 at 80 uA and 1.40 to 1.60 at 40 uA, a second harmonic of -26.1 to -29.8 dB at 80 uA and -25.8 to -30.2 dB at 40 uA, offset steps of 4.5 to 7.5 mV and Rx at 80 uA from 366 to 401 Ohm (1.095) with the same bench.

Filter
------

The whole filter with the cell of commit 9b628cd on the schematic, from ``signoff sim signoff/sasbiq.toml ac stab tune qtune thd_f0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0 --schematic`` and the power bench at tt. THD is the worse of lp and bp at f0 with 100 mVpp (thd_f0), and the f0 ratio is f0 at IB1 = 160 uA over 20 uA (tune).

=======  ========  ===========  ========  =======  ======  =======
corner   f0 (MHz)  THD at f0    f0 ratio  q_ratio  pm_deg  vcm_db
=======  ========  ===========  ========  =======  ======  =======
tt       9.06      -42.9 (bp)   2.00      4.75     63.1    -45.0
ss_cold  7.45      -41.4 (lp)   2.05      5.33     71.4    -44.1
ss_hot   7.29      -46.0 (bp)   1.92      4.57     65.7    -46.7
ff_cold  11.42     -40.7 (bp)   2.13      5.36     60.7    -42.7
ff_hot   10.95     -46.2 (bp)   2.00      5.23     61.2    -40.9
=======  ========  ===========  ========  =======  ======  =======

Power at tt is 3.230 mW (3.223 mW on 041e686). q_tuning_f0 reads 0.22 to 0.68 % and the settle bench at most 0.0001 mV at every corner. On the extracted core the THD at f0 and the high-pass figures are in CCCII THD at f0 on the drawn cell and CCCII2's damping path and hp at the top of the IB2 range.

With the capacitors of the core unchanged f0 sits near 9.05 MHz at tt and its corner spread is 1.568 (ff_cold over ss_hot), so ss_hot falls under the 7.35 MHz design floor. C1 and C2 scaled down together by about 4.5 % put the geometric centre of the corners at that of 7.35 to 12.4 MHz (7.63 to 11.95 MHz) and leave Q as it is.
