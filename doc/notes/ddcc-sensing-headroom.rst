DDCC sensing cascodes at ff_hot
===============================

The DDCC senses the current of each X follower with a low-voltage cascode mirror. XP1 has its gate on pd, the drain of its cascode XPC1, so XP1 and XPC1 share the room of one source-gate voltage, Vsg(P1). Both stay saturated only while Vsg(P1) exceeds their two saturation voltages plus the margin that we want on each. XP2 and XPC2 in the inverting mirror work the same way, and so do XN1, XNC1, XN2 and XNC2 on the NMOS side.

In the first release XP1 and its copies were 0.35 um lvt PMOS, whose threshold falls to 0.12 V at ff_hot. Vsg(P1) was then 0.33 V against a saturation voltage of 0.23 V, which leaves about 0.1 V for XPC1 and no margin for either. After power-up at ff_hot XPC1 and XPC2 sat 259 and 248 mV below saturation, and XP1 and XP2 33 and 44 mV (schematic). The cascode gate came from a diode of the cascode's own length over a fixed resistor drop, but no bias could have helped: with pcz swept as an ideal source at ff_hot, the least headroom was at best -126 mV with the old 1 um cascodes and -25 mV with wide 0.35 um ones.

The NMOS side fits, because the lvt NMOS keeps a threshold near 0.48 V at ff_hot, and so did the fold, where XMNL1 had 52 mV at ff_hot on a fixed drop.

Fix
---

The P sensing mirror (XP1, XPZP, XPZI, XP2, XPZN) is now 0.7 um long, where the threshold at ff_hot is about 0.25 V, and its cascodes are 0.35 um long at about 0.16 uA/um, which brings their saturation voltage to about 0.12 V at ff_hot. The mirror ratios and the 4/3 of Z- are unchanged.

Each sensing cascode gate comes from a low-voltage cascode bias cell: a replica of the protected device, held in triode by its gate on the bias node, under a diode replica of the cascode at the cascode's density. The replica's drain voltage follows the protected device's overdrive, which shrinks from ff_hot to ss_cold, so the protected device's drain voltage follows its saturation voltage.

======  ============================================  ==========================
Node    Protected device and its replica              Cascode replica
======  ============================================  ==========================
pcz     XP1, XMB11 (6/0.7)                            XMB8, two fingers of XPC1
ncz     XN1, XMB13A to D (four 0.42/0.25 in series)   XMB10 (1.75/1)
ncas    XMNL1, XMB12A and B (two 0.42/0.5 in series)  XMB6 (1.5/0.5)
======  ============================================  ==========================

A single replica of XN1 or XMNL1 at its own length would need less than the kit's minimum width of 0.42 um, so those replicas are drawn as devices of that length in series. XMB11's width sets where XP1 and XPC1 sit at ff_hot, the corner with the narrowest window, and the other corners have room on both sides. The fold cascodes XMPC1 and XMPC2 keep their resistor drop over XMB4, shortened to 0.28 V, which gives XMPC2 room above node a at ff_hot. The four bias branches still run at 5 uA, and the three resistors that the cells replace are gone.

The ddcc bench prints the least headroom as spare_mv (own row ddcc_headroom, at least 50 mV), read at the end of the power-up transient over every DDCC MOS that carries signal. The note on reading the DDCC's headroom on its extraction tells how.

Cost at ss_cold
---------------

pd is also the drain of the NMOS X follower XMN, and it sits one Vsg(P1) under vdd. A longer XP1 needs more Vsg at -40 C, so XMN leaves saturation at a smaller X current. The first cut, XP1 at 63/0.8, read input_range_mv = 37 mV at ss_cold against 61.5 mV before, because XMN's drain current clamped at 41 uA instead of 74 uA, and the band-pass THD at f0 with 200 mVpp at ss_cold fell from -29.5 to -21.8 dB. A wider mirror at a shorter length gives back most of the range for the same headroom at ff_hot. With the sizes taken below, the sourced X current clamps at 50 uA at ss_cold, at 135 uA at tt (151 uA before) and at 196 uA at ff_hot (198 uA before), from a slow differential Y sweep of plus and minus 0.45 V in the ddcc fixture on the schematic. The sunk current clamps where it did.

===============  ==============  ========================  ======================
XP1              Cascode XPC1    ff_hot headroom, ideal    input_range_mv
                                 pcz (mV)                  at ss_cold
===============  ==============  ========================  ======================
42/0.35 (old)    180/0.35        -25                       61.5 (old cascodes)
63/0.5           270/0.35        about 35                  60.9
84/0.6           360/0.35        about 52                  57.7
63/0.7           270/0.35        about 55                  43.7
84/0.7           360/0.35        63                        51.1
63/0.8           180/0.35        64                        37.1
===============  ==============  ========================  ======================

We took 84/0.7 with 360/0.35. The table's runs are ngspice decks in a scratch folder with signoff's models and start-up file, the schematic DDCC in the ddcc fixture, and pcz from an ideal source swept in 10 to 20 mV steps.

The longer mirror also lags more in the Z paths, which raised Q at low IB2 until a lead capacitor from X to Z+ was added (design note on the DDCC Z+ lag and Q at low IB2), and the copies' cascodes run at twice the density of XPC1 (design note on the DDCC copy gain with short sensing cascodes).

Results
-------

==========  ====================  ====================  ==================  ====================
Corner      spare_mv before       spare_mv after        spare_mv after      input_range_mv
            (extracted)           (extracted)           (schematic)         before / after
==========  ====================  ====================  ==================  ====================
tt          -12.5                 103.7                 97.8                66.9 / 68.1
ss_cold     74.2                  81.3                  77.2                61.8 / 50.5
ss_hot      -6.4                  81.8                  81.4                53.8 / 54.2
ff_cold     5.7                   107.4                 108.0               83.3 / 85.4
ff_hot      -264.4                64.1                  64.2                21.7 / 22.2
==========  ====================  ====================  ==================  ====================

On the schematic the least headroom after the change is in XP2 at ff_hot, in the fold source XMF2 at tt, ss_cold and ss_hot, and in XMNL1 at ff_cold. The DDCC's supply current fell from 723.8 to 707.5 uA at tt, because XMN runs at a lower drain voltage.

Figures: `signoff sim signoff/sasbiq.toml ddcc --corner CORNER --samples 0` on the extracted DDCC of commit 9fb8faa (after) and of this branch with the first release's DDCC cell and layout (commit 04cba45) put back (before), both with this release's ddcc bench. The schematic column adds `--schematic` on commit 0b61102, whose DC operating point the later commits do not change. The per-device figures of the first release are from the same reading in a scratch deck with the ddcc fixture.
