DDCC lag and the high-pass gain at 5 f0
=======================================

HP at 5 f0 stood 1.36 to 1.70 dB high in the ac bench. To separate the DDCC's share from the CCCIIs', we ran a scratch copy of the core with behavioural CCCIIs (i_X = (V_Y - V_X)/Rx, Z+ = i_X, Z- = -i_X, Rx from the cccii bench at each corner) and the real DDCC, and compared HP at 5 f0 with an ideal biquad at the Q that the same run measures. The first folded DDCC stood 0.16 to 0.33 dB above it.

Cause
-----

At 5 f0 the denominator of HP is about 1 - 0.04 H_A - j (0.2/Q) H_B, where H_A is the lag of the lp path (y2 to x, then Z+) and H_B that of the damping path (y3 to x, then Z+). The damping term dominates, so every degree that X and Z+ lag at 40 to 60 MHz adds gain at 5 f0. Closed-loop peaking of X matters less: X rose only 0.3 dB above its 10 MHz gain by 65 MHz. At 20 MHz and tt, adding 30 fF to node a cost 1.9 degrees of X phase, while the fold nodes, gn and gp cost less than 0.2 degree each, so the X lag is the loop's dominant pole. The Z+ lag comes from the sensing node pd (0.5 degree per 30 fF at 20 MHz) and is partly offset by the lead of the diode-side cascode source ps1.

Fix and result
--------------

The X followers now carry 57 uA instead of 27 uA, which lifts the X-stage gm in the loop and the gm of the sensing diodes. The loop crosses over at 184 to 370 MHz instead of 145 to 272 MHz, with XCC at 4.5 um and XRZ at 9 kOhm for 51.7 degrees or more.

=======  ========  =============  ======  ===========
corner   first, Q  first, excess  now, Q  now, excess
=======  ========  =============  ======  ===========
tt       0.998     0.269 dB       1.002   0.141 dB
ss_cold  1.044     0.245 dB       1.041   0.063 dB
ss_hot   0.894     0.334 dB       0.895   0.118 dB
ff_cold  1.156     0.197 dB       1.162   0.147 dB
ff_hot   1.050     0.158 dB       1.018   0.225 dB
=======  ========  =============  ======  ===========

Excess is HP at 5 f0 over the ideal biquad at the same Q. In the whole filter the passband row moves from 1.36 to 1.70 dB to 1.17 to 1.52 dB, stability from 48.4 to 51.7 degrees and ddcc_bandwidth from 14.1 to 17.9.

Other attempts, with a range over the five corners where one is given and tt otherwise:

===========================================================  ======================================================================================================
change                                                       result
===========================================================  ======================================================================================================
40 fF MIM across XRSB                                        excess 0.06 to 0.20 dB and 58 degrees, but y1 to x lags 0.6 degree more, because pair B alone leads
40 fF across both XRSA and XRSB                              excess 0.08 to 0.24 dB, y1 to x unchanged
40 fF across XRSA only                                       Q at 160/12.5 uA and ff_cold 11.5 to 10.0, excess 0.03 dB higher
58 to 98 fF across XRSA only, X followers at 57 uA           Q at 160/12.5 uA and ff_hot 9.1 to 7.5, but band-pass humps at 355 to 540 MHz within 20 dB of the peak
60 fF on ps1 and ns1                                         Z+ lag 1.62 to 1.18 degrees, but Z+ peaks 6 dB at 437 MHz
sensing diodes and copies at half width                      Z+ lag 1.62 to 1.50 degrees only, the gates in weak inversion carry little charge
Z cascodes at L = 0.5 um                                     Z+ lag unchanged, Z+ gain error 3 %
X followers at 57 uA, XCC 6 um, 40 fF across both resistors  57 to 77 degrees, but X lags 2.82 degrees at 10 MHz and Q at 160/12.5 uA returns to 11
===========================================================  ======================================================================================================

The faster loop costs the Z copies at ff_hot. The 0.2 V replica drop puts the diode-side cascodes PC1 and PC2 in triode there, so Z+ reads 1.035 and Z- 1.062 in the ddcc bench (1.006 and 1.019 before), and vcm_db of the scratch filter at ff_hot moves from -58.1 to -53.0 dB. A 0.16 V drop on the P side brings Z+ to 1.021 but lowers the X current limit at ss_cold, where the settle bench then reads 2.1 mV. P cascodes 2 to 2.5 times wider bring it to 1.002 but the filter locks into a 0.6 to 0.8 Vpp cycle at ff_cold and 160/12.5 uA.

Figures: the scratch core with behavioural CCCIIs through `signoff sim` at the five corners, AC sweeps of the ddcc bench with 30 fF added to one node at a time, and `signoff sim signoff/sasbiq.toml stab bandwidth bandwidth_default ac ddcc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` on the first DDCC and the committed cell, all on the schematic.
