CCCII mirror density and headroom
=================================

The first attempt at a faster CCCII made every mirror two to three times denser (top mirror 20/0.35, bottom mirror 20/0.18, turn-round mirrors 10/0.18 and 10/0.35 with twice-size outputs), cut all mirror cascodes to L = 0.35, shrank the X stage (XM12 60/0.18, XM13 100/0.35) and moved XM10 to 20/1 for matching, with the followers at 1/2 and 3/4 IB. It was the fastest cell of this round: at tt the Y-to-Z+ and Y-to-Z- phases at 10 MHz read -2.21 and -2.81 degrees at 80 uA and -3.40 and -4.38 at 40 uA.

It did not hold together at the corners. The denser mirror diodes need more gate-source voltage, and that voltage comes straight out of the X stage's drain room, since XM12's drain sits at vdd - Vsg14 and XM13's at Vgs20. The least margin at 160 uA fell to 49.1 mV at ss_cold and 24.5 mV at ss_hot, against 50 mV. The short PMOS cascodes lost their low-voltage window at ff_hot, so the Z- gain there read 1.065. With XM10 long and the X stage dense, the loop no longer held its current over temperature and process, and Rx at 80 uA spread from 450 Ohm (ff_cold) to 801 Ohm (ss_cold).

The committed cell keeps the first sizing's mirror densities, apart from a slightly denser top mirror, uses L = 0.5 cascodes and gets its speed from the followers instead (CCCII phase lag and copy error at 10 MHz).

Figures: a scratch copy of the cccii bench with the sign-off models and start-up file, at all five corners, schematic.
