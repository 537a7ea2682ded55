CCCII mirror cascodes and their bias
====================================

Every PMOS mirror of the CCCII is a low-voltage cascode. The diode side (XM14 under XM15, XM30 under XM31) has its gate on the cascode drain, and all PMOS cascodes share the gate casp. The NMOS mirrors are built the same way around casn. For the diode side to stay saturated, Vsg14 must cover Vsd14 plus Vsd15, so both devices keep 50 mV above saturation only while

    Vsg14 >= Vdsat14 + Vdsat15 + 100 mV.

casp chooses where inside that window Vsd14 sits. It cannot widen the window.

Replica bias
------------

The first cells took casp and casn from small diodes (XM9 1/0.75, XM8 0.54/1) that did not follow the short lvt devices over the corners, and XM15 and XM31 sat 170 to 230 mV below saturation at ff_hot. casp now comes from a stack fed by XM7 (IB/16): XM9 is a replica of the cascode at the density of XM15 (5.3/0.5), and under it XM34 is a replica of the protected XM14 (L = 0.35) whose gate sits on casp, so it runs in triode and its drop becomes Vsd14. casn is built alike from XM4, with XM8 (3.2/0.5, the density of XM21) over XM35 (0.6/0.25, a triode replica of XM20). XM30 to XM33 now run at the densities of XM14 and XM15, so one stack serves both mirrors.

The NMOS window stays wider than 0.25 V at every corner, since Vgs20 is 0.45 V or more, and the only NMOS device that ever sets the least margin is XM26 at ff_cold and 188 uA, with 89.5 mV. The PMOS side does not, and the reason is the window itself. At ff_hot and 20 uA, XM14 has Vsg14 = 0.184 V with Vdsat14 = 0.123 V, and XM15 reads Vdsat15 = 0.122 V, so the window is 61 mV short before any margin. No bias point leaves either device saturated there. At the other end, ss_cold and 188 uA, XM12 sits between x and top = vdd - Vsg14 and keeps only 38 mV, so a denser or longer XM14 (more Vsg14 at ff_hot) takes room from XM12 at ss_cold. The lvt PMOS threshold moves by about 0.4 V between those corners, and the 9.4:1 current range adds to it, while the two limits together allow about 0.45 V. These figures are operating points in a scratch copy of the cccii bench with XM34 at 1.5 um (schematic).

So the cascode window at ff_hot needs another topology, for example a level shift between the cascode drain and the mirror gate that grows with falling threshold, or a top mirror that does not set XM12's drain at vdd - Vsg14. Within this one, XM34 sets the split between ss_cold, tt and ff_hot.

==========  ===================================  =================================================
XM34 (um)   least margin (mV)                    notes
==========  ===================================  =================================================
old diodes  -220 (ff_hot, 160 uA, XM31)          first release, XM9 1/0.75, 34 mV at tt and 160 uA
2.0         -91 (ff_hot), -57 (ss_hot)           XM30 least at every corner
1.5         -102 (ff_hot, 188 uA), -36 (ss_hot)
1.2         -139 (ff_hot), -20 (ss_hot)
0.9         -194 (ff_hot, 188 uA, XM15)          committed, 1.7 mV at ss_hot (XM2, 188 uA)
==========  ===================================  =================================================

The rows with 2.0, 1.5 and 1.2 um are operating points from a scratch probe of the cell at IB = 20, 160 and 188 uA over the five corners (schematic, an earlier X stage with XM12 30/0.5 and XM2 90/1 or 120/1), and the last row is the cccii bench on commit 041e686. A narrower XM34 moves Vsd14 up, which helps XM14 and XM30 at tt and ss but pushes XM15 and XM31 further into triode at ff_hot. With the committed value the least margin is 13.5 mV at tt and 24.3 mV at ff_cold (XM30 at 20 uA), 21.5 mV at ss_cold and 1.7 mV at ss_hot (XM2 at 188 uA), and -194 mV at ff_hot (XM15 at 188 uA), so row cccii_headroom stays missed.

Copy error from the bias
------------------------

With casp set this way XM15 works near its saturation edge and XM17 and XM19 far above it, so XM15 needs about 17 mV more Vsg at tt and the drains of the copies sit 17 mV lower than that of XM14. The sparse L = 0.35 mirror turns that into 4.3 % more current in XM16 and 6.4 % in XM18, and the Z- source XM32 reads 4.5 % high against XM30. The copies are trimmed for it: XM16 is 3.75 % short of XM14, XM18 5 % short of half of it, and XM32 7 % short of twice XM30. At tt that brings beta_p and beta_n from 1.026 and 1.044 to 1.009 and 1.001. At ff_hot, where XM15 and XM31 are in triode, they read 1.020 and 1.035, and at ss_cold beta_n reads 0.965 (cccii bench on commit 041e686, schematic, with the untrimmed figures from the same bench on a scratch copy of the cell).
