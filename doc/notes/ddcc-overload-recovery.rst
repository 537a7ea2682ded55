DDCC overload recovery at high Q
================================

At IB1 = 160 uA and IB2 = 12.5 uA the filter runs at its highest Q (11.5 at ff_cold and 12.7 at ff_hot in the qtune bench at IB1 = 160 uA), so the settle bench's 200 mVpp burst at f0 overloads it heavily. With the first folded DDCC the filter never came back: the settle bench read 943 mV at ff_cold and 654 mV at ff_hot for both supply ramps, and the cycle was already running before the burst.

Cause
-----

A transient of the ff_cold case with the DDCC's nodes saved shows a relaxation at about 5 MHz against an f0 of 15.5 MHz. The DDCC's X output sits at its limit almost all the time. hp is clipped at about 0.19 V either side of vcm, the drain of the conducting X follower (pd or nd) has collapsed onto x, and node a swings from rail to rail. bp ramps linearly between the clips, and qn, the damping input, is clipped to 0.1 Vpp by CCCII2. While X is clipped its level does not depend on y3, so the damping reaches the loop only at the switching instants and the DDCC behaves as a relay.

We checked the mechanism with behavioural conveyors in place of the DDCC in a scratch copy of the core, with the real CCCIIs, at ff_cold and 160/12.5 uA:

=========================================================  ===============  ==================
DDCC model                                                 Q in the filter  bp after the burst
=========================================================  ===============  ==================
ideal, no limit                                            5.8              settles
X current clipped at 150 uA, no lag                        not measured     settles
clipped at 150 uA, 0.6 ns lag                              9.3              settles
clipped at 150 uA, 1 ns lag                                15.6             0.87 Vpp
clipped at 400 uA, 1 ns lag, y1 - y2 saturating at 0.25 V  not measured     settles
=========================================================  ===============  ==================

Two things follow. The DDCC's own lag at f0 sets Q here, because 1/Q falls by about the phase lag of the main loop at f0: with the first DDCC, X and Z+ lag about 2.6 and 2.0 degrees at 15.5 MHz (0.08 rad, scaled from the ddcc bench at 10 MHz), which takes Q from 5.8 to 11.5. And once X clips before the input pairs do, no conveyor with a lag of about 1 ns recovers at that Q. When pair A saturates first while pair B stays linear, the damping input keeps acting and the filter recovers.

Fix
---

- The X followers run at 57 uA instead of 27 uA at tt (XM3 and XM4 at half width). The X lag at 10 MHz falls from 2.34 to 2.04 degrees and the Z+ lag from 1.62 to 1.27 degrees at tt, and the X limit rises. This costs 112 uA.
- Pair B runs 1.2 times the tail current of pair A at the same density, with XRSB lengthened to 28.55 um so that the two Gm agree within 0.7 % over the corners (y1 to x against y3 to x at 10 MHz). Pair A then runs out of current first and pair B keeps control of x.
- The sensing diodes P1, N1 and their copies are 1.5 times wider, and the cascode replicas drop 0.2 V instead of 0.12 V. The X current limit into 400 Ohm rises from +69/-108 uA to +130/-148 uA at ss_cold and from +147/-210 uA to +300/-350 uA at ff_cold (a scratch DC sweep of the ddcc bench).
- XCC is 4.5 um and XRZ 9 kOhm. Rz = 12 kOhm gave a faster loop but a local maximum 16 to 17 dB under the band-pass peak at IB2 = 100 uA with the later CCCII with its followers at twice the current (the committed one), which the qtune reading refuses.

With the committed cell and the earlier CCCII with its followers at 5/8 and 3/8 of IB, Q at 160/12.5 uA is 10.0 at ff_cold and 9.2 at ff_hot, and the settle bench reads at most 0.143 mV (ff_cold, fast ramp), 0.033 mV at ff_hot and 0.036 mV at ss_cold.

Attempts on the way, each the settle bench or a burst transient at 160/12.5 uA with the earlier CCCII with its followers at 5/8 and 3/8 of IB:

====================================================  ========  ========  ===============================
change from the first DDCC                            ff_cold   ff_hot    note
====================================================  ========  ========  ===============================
replica drops 0.2 V only                              0.93 Vpp  settles   X limit up by only 10 %
pair B at 1.33 times pair A only                      0.92 Vpp  settles   X clips before pair A
X followers at 57 uA only                             0.14 Vpp  settles   still ringing at the end
both of the above, XCC 4.5 um                         1.11 mV   0.16 mV   ss_cold 2.14 mV, X limit +87 uA
and sensing 1.5 times wider, drops 0.2 V, Rz 12 kOhm  0.080 mV  0.033 mV  hump at IB2 = 100 uA, see above
the same with XCC 5 um                                0.71 Vpp  0.054 mV  more lag at f0, Q 10.6
X followers at 1.5 times, replica drops 0.12 V        0.89 Vpp  0.53 mV   Q 10.4
committed cell                                        0.143 mV  0.033 mV
====================================================  ========  ========  ===============================

The margin is thin. With the ff models at -40 C and 1.8 V, which is not a locked corner, the committed cell still locks into a 0.70 Vpp cycle with the earlier CCCII with its followers at 5/8 and 3/8 of IB. A wider X swing is hard to reach here. The sensing diodes leave the X stage about 0.2 V either side of vcm at 1.8 V, while pair A only saturates near 0.35 V (I_T Rs plus the spread of the gate-source voltages, estimated), so X clips first in any deep overload. What settles the filter is a lower Q at IB1 = 160 uA. With the later CCCII with its followers at twice the current (the committed one) the same DDCC sees Q = 7.6 there at ff_cold and the settle bench reads at most 0.004 mV at every corner. It also settles at ff -40 C and 1.8 V (0.0015 mV).

Figures: `signoff sim signoff/sasbiq.toml settle stab qtune --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` and `qtune --at ib1=160e-6` on the committed cell and on the first DDCC, scratch transients and DC sweeps of variant cells through the same configuration, and the behavioural models in a scratch core, all on the schematic.
