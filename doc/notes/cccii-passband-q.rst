CCCII2's damping path and hp at the top of the IB2 range
========================================================

CCCII2 turns the band-pass voltage into the damping current through its Z- output, and any lag of that path lifts hp above f0 (High-pass lifted by the damping path's lag). The 7/8 tap of R1 cancels the part of the lag that scales with Rx2, because the damping goes as 1/Rx2. What is left grows with IB2, and at IB2 = 100 uA (Q about 0.4) it is what row passband_q reads at 5 f0. Seen from the filter, the lift follows the quadrature part of CCCII2's Y-to-Z- transfer near 5 f0, about 50 MHz, rather than its phase at 10 MHz.

Where the lag comes from
------------------------

A scratch copy of the cell of commit 041e686 with zero-volt sources in the X-stage drains and every Z output was run at six currents from 12.5 to 160 uA, and the lag of each current at 10 MHz was fitted as a Rx + b. The part b is what the tap cannot cancel.

==========================================  ===============  ===============
current (fit of lag against Rx)             b, tt (ns)       b, ff_hot (ns)
==========================================  ===============  ===============
XM12 drain (top half)                       -0.05            -0.05
XM13 drain (bottom half, through yn)        0.23             0.26
top mirror copies (XM17, XM19)              0.00             0.19
Z- sink, through the NMOS rn mirror         -0.01            0.18
Z- source, through the PMOS rp mirror       0.27             0.44
Y to Z-                                     0.15             0.32
==========================================  ===============  ===============

Two things do not scale. yn is driven by the dense follower XM10, whose gm grows only as the square root of its current, and it carries XM13's gate, so the bottom half lags by about 0.25 ns at every current. At ff_hot the two PMOS mirrors add about 0.2 ns each, because their low-voltage cascodes have no room there and run in triode (CCCII mirror cascodes and their bias). The drawn cell then adds about 5 degrees at 50 MHz and 100 uA to the schematic, mostly fringe capacitance of the devices' own strips on yp and yn (runs/cccii_zlag.md).

Figures
-------

Y to Z- of one CCCII, from ``python3 runs/cccii_zlag.py tt ff_hot`` on commit 9b628cd (after) and on the cell and layout of commit eab7ae0 (before, the cell of 041e686 drawn), in degrees at 10 MHz, and as gain and phase at 50 MHz at 100 uA.

======  =========  ================  =================  ======================
corner  netlist    40 uA, bef./aft.  100 uA, bef./aft.  50 MHz at 100 uA, aft.
======  =========  ================  =================  ======================
tt      schematic  -6.10 / -5.84     -3.44 / -3.25      0.986, -16.1
tt      drawn      -8.10 / -7.69     -4.45 / -4.15      0.977, -20.6
ff_hot  schematic  -7.05 / -6.72     -4.27 / -4.04      0.978, -20.0
ff_hot  drawn      -9.21 / -8.72     -5.41 / -5.07      0.966, -25.1
======  =========  ================  =================  ======================

hp at 5 f0 in dB at IB1 = 80 uA, from ``signoff sim signoff/sasbiq.toml ac --corner tt,ff_hot --samples 0 --at ib2=12.5e-6,40e-6,100e-6``, with ``--schematic`` for the schematic rows. passband_q reads its absolute value at 12.5 and 100 uA.

================================================  ===================  ===================
netlist                                           tt, 12.5 40 100 uA   ff_hot, 12.5 40 100
================================================  ===================  ===================
schematic, cell of 041e686                        -0.32  0.00  -0.11   -0.43  0.32  0.73
extracted core, 0fd2cc3 (first release drawing)   -0.44  0.28  0.82    -0.56  0.46  1.89
extracted core, eab7ae0 (041e686 cell drawn)      -0.36  0.40  0.67    -0.60  0.54  1.55
schematic, 9b628cd                                -0.30  0.03  -0.12   -0.41  0.37  0.76
extracted core, 9b628cd                           -0.34  0.44  0.66    -0.58  0.60  1.60
================================================  ===================  ===================

On the extracted core of 9b628cd the other corners read -0.48 and 0.17 dB (ss_cold), -0.36 and 0.55 dB (ss_hot) and -0.40 and 0.68 dB (ff_cold) at 12.5 and 100 uA, so only ff_hot misses the 1 dB limit.

Attempts
--------

=  ==========================================  =========================================================  ===================
#  change                                      figures                                                    outcome
=  ==========================================  =========================================================  ===================
1  sink mirror XM5 to XM7 at L = 0.5           Y to Z- at 100 uA and 10 MHz 0.3 deg less, quadrature      kept for THD at f0,
                                               at 50 MHz unchanged (0.410 against 0.412, drawn, ff_hot),  no help here
                                               hp 1.60 against 1.55 dB (extracted, ff_hot, 100 uA)
2  top and rp mirrors twice as dense           hp 0.49 against 0.73 dB (schematic, ff_hot, 100 uA), but   rejected
   (XM14 48/0.35)                              lp THD at f0 -35.3 dB at ss_cold, XM12 -5 mV at 188 uA
3  rp mirror alone twice as dense              hp 0.63 dB (schematic), bp THD at f0 -39.9 dB at ff_cold,  rejected
                                               XM30 -11 mV at tt and 20 uA
4  XM13 and XM11 at L = 0.35 (210 and 161 um,  halves XM13's gate area on yn; b at tt 0.06 against 0.15   not finished
   then 240 and 120, 300 and 100, 300 and      ns; with 240 and 120 um Rx at 80 uA 416 Ohm, hp 0.44 dB
   140 um)                                     (schematic, ff_hot), but shares 1.16 and 1.25 at ff_cold
                                               and bp THD at f0 -38.9 dB there
=  ==========================================  =========================================================  ===================

Attempts 2 to 4 are schematic runs of the cccii, thd_f0 and ac benches at five corners on scratch copies of the cell. The row stays missed at ff_hot, with 1.55 dB as the best figure on the extracted core (the cell of 041e686 drawn) and 1.60 dB on the committed one. The PMOS mirrors cannot be made faster at ff_hot without taking room from XM12 at ss_cold, so the route left is attempt 4. A PMOS X stage and follower at L = 0.35 take half the gate capacitance off yn, but the equal signal shares then need their own sizing, with XM13 sparser and the followers' currents and densities re-balanced, and each step of that has to be held against thd_f0 at ss_cold and ff_cold.

What was kept
-------------

Once the CCCII and the DDCC of the second release were merged and f0 was recentred (MIM unit 35.4 um), hp at 5 f0 on the extracted core spanned -0.63 to +1.54 dB at ff_hot between IB2 = 12.5 and 100 uA with the 7/8 tap, 2.2 dB against a 2 dB window, so no tap could meet the row. The DDCC's Z+ lead capacitor XCFF (note on the DDCC's Z+ lag) leads the whole loop, the damping term included, and at 0.32 pF instead of 0.15 pF it brought the 100 uA point down by about 0.5 dB and left the 12.5 uA point where it was, for a span of 1.55 dB (schematic trial at 8.5, 10.5 and 12.5 um at tt and ff_hot, then the extracted core at the five corners). The tap then moved from 7/8 to 0.85 (Ra 240 Ohm, Rb 1.36 kOhm, R1 unchanged), which centres the spread on 0 dB. The whole run on the tree 2febc13 reads passband_q from 0.10 to 0.79 dB (ff_hot, both ends) and the passband row at the default biases from 0.06 to 0.21 dB. The lag that grows with IB2 is still there, and the row holds by centring it.
