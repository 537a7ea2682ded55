CCCII mirror cascodes and their bias
====================================

Every mirror of the CCCII is a low-voltage cascode. On the diode side the mirror device's gate sits on the cascode's drain (XM14 under XM15 with its gate on top, XM30 under XM31, and XM20 under XM21 and XM26 under XM27 on the NMOS side), and the copies repeat the same pair, so a copy's drain sits at the same voltage as its diode's and the copy gain holds for signal as well as for bias. All PMOS cascodes share the gate casp and all NMOS cascodes casn.

The price is a window. The diode side has to fit two drain-source voltages under one gate-source voltage, so both devices keep 50 mV above saturation only while

    Vsg14 >= Vdsat14 + Vdsat15 + 100 mV.

casp chooses where inside that window Vsd14 sits. It cannot widen the window.

Replica bias
------------

casp comes from a stack fed by XM7 (IB/16): XM9 is a replica of the cascode at the density of XM15 (5.3/0.5), and under it XM34 is a replica of XM14 (L = 0.35) whose gate sits on casp, so it runs in triode and its drop becomes Vsd14. casn is built alike from XM4, with XM8 (3.2/0.5, the density of XM21) over XM35 (0.6/0.25, a triode replica of XM20). XM30 to XM33 run at the densities of XM14 and XM15, so one stack serves both PMOS mirrors.

The NMOS window is wider than 0.25 V at every corner and current, since Vgs20 is 0.45 V or more. The PMOS window is not, and that is what row cccii_headroom meets:

=========  ==================  ============================  =================================
corner     IB (uA)             Vsg14, Vdsat14, Vdsat15 (mV)  room for the two 50 mV margins
=========  ==================  ============================  =================================
tt         20, 188             362, 86, 85; 494, 166, 188    91; 40
ss_cold    20, 188             586, 61, 55; 692, 118, 122    370; 351
ss_hot     20, 188             360, 100, 100; 502, 188, 217  59; -3
ff_cold    20, 188             383, 68, 65; 498, 136, 150    151; 111
ff_hot     20, 188             169, 114, 131; 323, 218, 306  -177; -301
=========  ==================  ============================  =================================

The room is Vsg14 - Vdsat14 - Vdsat15 - 100 mV, from operating points of a scratch copy of the cccii bench on the cell of commit 041e686 (schematic). At ff_hot the pfet_01v8_lvt's threshold has fallen so far that XM14 needs only 169 mV at 20 uA, and no bias point saves that corner. A denser XM14 raises Vsg14 there, but it lowers top = vdd - Vsg14, the drain of XM12, at ss_cold. The least margin of XM12 at ss_cold and 188 uA is exactly 50 mV with XM14 at 96/0.35, and with the first release's 48/0.35 it fell to -5 mV, while lp THD at f0 at ss_cold fell from -40.4 to -35.3 dB (cccii and thd_f0 benches on a scratch copy of the cell).

Inside the window the split is a compromise too. The triode drop of XM34 grows nearly in proportion to the current, from about 100 mV at 20 uA to 250 mV at 188 uA, while the middle of the window moves only from about 180 to 240 mV. A narrower XM34 helps XM14 and XM30 at 20 uA and pushes XM15 and XM31 into triode at 188 uA, and the current of XM7 acts the same way. With XM7 at 7/0.5 instead of 6/0.5 the least margin at tt rose from 8.7 to 21.9 mV and at ff_cold from 20.4 to 40.6 mV, but fell from 0.6 to -16.2 mV at ss_hot and from -189 to -236 mV at ff_hot.

Other mirror topologies
-----------------------

Three other ways of biasing the PMOS mirrors were tried on this cell, and none of them keeps the copy gain and the speed together with the headroom (CCCII mirrors without a diode-side cascode). The low-voltage cascode stays.

=  ================================================  ========================================================  ===================
#  mirror                                            figures (schematic, cccii bench unless noted)             outcome
=  ================================================  ========================================================  ===================
1  plain diodes on every mirror, cascoded copies     least margin 44 mV at ff_hot and 20 uA (XM14 96/0.35),    rejected, copy gain
   with gates from diode replicas                    56 mV with 64/0.35; beta_p 0.906 and beta_n 0.825 at tt
2  1 with each PMOS copy's cascode gate following    beta_p 1.007 and beta_n 1.022 at tt, Y to Z+ and Y to Z-  rejected, lag
   its diode through a replica carrying 1/16 of the  at 10 MHz -4.42 and -6.35 deg at 80 uA against -3.04 and
   mirror current                                    -4.30; with 1/8 the X current did not settle at 20 uA
3  low-voltage cascode, XM15 family 150/0.5,         XM34 0.6 um: 58 mV at tt and 20 uA, -10 mV at 188 uA;     not taken
   XM34 from 0.6 to 0.9 um                           0.9 um: 28 mV at tt and 23 mV at ss_hot (20 uA);
                                                     ff_hot negative either way
=  ================================================  ========================================================  ===================

Row 3 is from operating points of the scratch copy at tt, ss_hot and ff_cold. The XM2 margin at ss_cold and ss_hot with 188 uA (22 and 2 mV) is a separate limit. XM2 sits under XM11 with vdd/2 - Vgs12 of room, and its saturation voltage falls only with a sparser XM1, XM2 and XM3 family. With that family at twice the width (XM1 480/1) XM2 read 52 mV at ss_cold and 41 mV at ss_hot, and XM2's drain capacitance on yp, about 50 fF more, slowed the X path at 100 uA by 0.3 degree at 10 MHz, so it was not taken either.

Result
------

cccii bench, ``signoff sim signoff/sasbiq.toml cccii --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0`` on commit 9b628cd, schematic CCCII. Row cccii_headroom stays missed at every corner, and the analysis above shows why it cannot be met at ff_hot with these devices and this supply.

=========  ===========  ========================  ===========  ===========
corner     spare (mV)   least at                  041e686      beta_p, beta_n
=========  ===========  ========================  ===========  ===========
tt         8.7          XM30, 20 uA               13.5         1.010, 1.006
ss_cold    23.2         XM2, 188 uA               21.5         0.994, 0.968
ss_hot     0.6          XM30, 20 uA               1.7          1.007, 0.997
ff_cold    20.4         XM30, 20 uA               24.3         1.013, 1.012
ff_hot     -188.8       XM15, 188 uA              -193.8       1.021, 1.038
=========  ===========  ========================  ===========  ===========

The column 041e686 is the same bench on that commit's cell. The sink mirror now runs at L = 0.5 (CCCII THD at f0 on the drawn cell), and XM7's larger drop at that length moved the PMOS split a few millivolts toward XM15.

Copy error from the bias
------------------------

XM15 works near its saturation edge and XM17 and XM19 far above it, so XM15 needs about 17 mV more Vsg at tt and the drains of the copies sit 17 mV lower than that of XM14. The sparse L = 0.35 mirror turns that into 4.3 % more current in XM16 and 6.4 % in XM18, and the Z- source XM32 reads 4.5 % high against XM30. The copies are trimmed for it: XM16 is 3.75 % short of XM14, XM18 5 % short of half of it, and XM32 7 % short of twice XM30. beta_p and beta_n then read 1.010 and 1.006 at tt, and 0.968 to 1.038 over the corners (table above).
