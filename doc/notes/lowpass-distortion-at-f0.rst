Distortion at f0
================

At f0, where an impedance or lock-in analyser puts its signal, bp swings as much as Rx2/R2 times the input and both CCCIIs carry bp/Rx in their X stages. The first release read -31.0 dB of low-pass THD at f0 with 50 mVpp and about -24 dB from 150 mVpp up (tt, extracted core, runs/thd_amplitude.csv on the tree 1d4eb43), mostly second harmonic. The note first blamed the X current nearing its class-AB bias. That holds only at 200 mVpp.

Mechanism
---------

The cccii bench now drives Y 25 mV either side of the level that zeroes the X current, with X held, and reads how the signal current splits between the NMOS half XM12 and the PMOS half XM13, and the second harmonic of the X current. On the first release's cell the larger half carried 1.48 to 1.62 times the smaller over the five corners, and the X current held -26 to -30 dB of second harmonic at that swing (cccii bench on the cell of commit 04cba45, schematic). Both halves carry the same idle current, so their signal shares are their gm/I, and XM12 sat near weak inversion while XM13 ran in moderate inversion. The square terms of the two laws then do not cancel. Both CCCIIs contribute: CCCII1 through lp and CCCII2 through qn and bp.

The DDCC added its own share. Its sensing cascodes sat in triode at tt and ff_hot, and the thd_f0 bench at tt moved from -43.1 to -49.0 dB on the extracted core when they were given replica bias (trees 9b628cd and 2febc13, with the same CCCII).

Fix
---

Two levers, both in the second release:

- The X stage runs both halves at equal gm/I (XM12 27.6/0.5, XM13 300/0.5), and the followers' currents (IB/2 and 5/4 IB) hold the offset flat with IB instead of a dense and a sparse follower (note on the CCCII's equal signal shares). The shares are 1.00 to 1.11 at 80 uA and 1.07 to 1.21 at 40 uA, and the second harmonic of the X current -38 to -81 dB.
- C1 R1/(C2 Rx1) is near 4 instead of 1.1 (eight MIM units in each of C1 and C2, R2 of four units), which halves bp at f0 for the same f0 and Q.

The own row thd_f0 holds the worse of lp and bp at the corner's own f0 with 100 mVpp to -40 dB. The whole run on the tree 2febc13 reads:

=========  ========  =======  =======  =======  ==========  ==========  ==========
corner     f0 (MHz)  lp (dB)  bp (dB)  hp (dB)  lp 200 mVpp bp 200 mVpp hp 200 mVpp
=========  ========  =======  =======  =======  ==========  ==========  ==========
tt         9.48      -54.6    -49.0    -40.0    -46.2       -41.1       -32.3
ss_cold    7.83      -42.2    -44.4    -40.0    -31.5       -22.9       -15.3
ss_hot     7.61      -51.0    -52.0    -48.7    -44.2       -43.9       -39.0
ff_cold    11.96     -49.0    -43.4    -35.0    -41.0       -35.6       -26.7
ff_hot     11.23     -49.4    -43.5    -37.5    -41.8       -36.0       -28.9
=========  ========  =======  =======  =======  ==========  ==========  ==========

At 200 mVpp, which is printed and not bound, ss_cold breaks away from the other corners. The DDCC's sourced X current clamps near 50 uA there (74 uA before its sensing mirror was lengthened for headroom), and the X current at f0 reaches about 60 uA peak with 200 mVpp at Q near 1. A wider input range at f0 needs more room for the DDCC's sensing PMOS at -40 C, which the second release does not plan.
