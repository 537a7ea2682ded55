CCCII equal signal shares
=========================

At f0 both CCCIIs carry bp/Rx in their X stages, and the square terms of the two halves cancel in the X current only when XM12 and XM13 carry equal signal. Both carry the same idle current, so that means equal gm/I. The first release ran XM12 near weak inversion (gm/I about 22 per volt at tt) and XM13 in moderate inversion (about 14), which gave shares of 1.5 to 1.7 over the corners and -26 to -31 dB of second harmonic in the X current at 25 mV of Y swing. The low-pass THD at f0 with 100 mVpp was -32.2 dB at tt.

The pfet_01v8_lvt reaches only about 19 per volt in deep weak inversion, against 25 for the nfet_01v8_lvt. So XM12 has to move into moderate inversion rather than XM13 into weak inversion, and the sum of both gm/I falls from about 36 to about 33 per volt. Rx then needs more loop current, which the followers pay for (XM2 now carries IB/2 instead of 3/4 IB). The supply current at 80 uA stays at 543 uA (542 before).

What went wrong on the way
--------------------------

A denser XM12 at L = 0.25 (15 to 17 um wide) gave shares of 1.04 to 1.24, but at ss_cold it needed 0.745 V of Vgs at 188 uA, which left XM2 under XM11 in triode. A follower source near triode has a low output resistance, and in one such sizing yp followed y with a gain 9 % lower than yn did at 80 uA, so at ss_cold the PMOS half carried more signal (share 0.96 and second harmonic -35 dB at 80 uA with 15/0.25). The nfet_01v8_lvt at L = 0.5 needs about 50 mV less Vgs for the same gm/I than at L = 0.25 (ss_cold, from a gm/I sweep of single devices), so XM12 is now 27.6/0.5. XM2 was made sparser as well (120/1 against XM1 240/1).

XM13 at L = 0.35 (200/0.35) would have matched XM12 with less width, but its lower threshold raised the loop current at tt from 80 to 146 uA with the same followers, and the shares spread from 1.00 to 1.35.

The gm/I of the two devices do not track exactly over the corners. XM12 loses gm/I at ss against ff while XM13 gains, and both change with the current, so the best pair of single devices still spreads from 0.89 to 1.13 over the five corners at 40 and 80 uA. The square terms of a device in moderate inversion are also smaller for its gm than those of one in weak inversion, so the second harmonic is least with XM12 slightly ahead (a share near 1.05 to 1.1). XM12 is set where ss_cold at 80 uA (CCCII1) and ff_cold at 40 uA (CCCII2) leave the same THD margin at f0, and CCCII2's share at ff_cold stays above 1.14.

Figures
-------

Scratch probes of the cell (DC operating points with Y 25 mV either side of the level that zeroes the X current, schematic) for the attempts above, and the cccii and thd benches on commit 041e686, whose figures are in CCCII loop sizing for a steady offset and Rx.

=  ===================================  ==============================================  ==============
#  X stage and followers                shares and second harmonic at 40 and 80 uA      outcome
=  ===================================  ==============================================  ==============
1  XM12 15/0.25, XM13 280/0.5,          1.04 to 1.24, -35 dB at ss_cold (80 uA),        XM2 in triode
   XM11 170/0.5                         Rx 427 to 498 Ohm                               at ss_cold
2  XM12 15/0.25, XM13 200/0.35          loop current 146 uA at tt, 1.00 to 1.35         rejected
3  XM12 22/0.5, XM13 300/0.5,           1.00 to 1.22, -29.5 dB at ss_cold (80 uA),      XM12 at 64 mV
   XM11 200/0.5, XM14 48/0.35           lp THD at f0 -42.0 dB at tt, -34.5 at ss_cold   at ss_cold
4  3 with XM14 96/0.35, XM2 IB/2,       committed after the XM12 trim
   XM12 27.6/0.5, XM11 230/0.5
=  ===================================  ==============================================  ==============
