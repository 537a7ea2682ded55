CCCII layout
============

The CCCII is drawn in layout/sasbiq_cccii.tcl as seven rows of kit devices. From the bottom they are the NMOS bias copies, the NMOS mirrors, the NMOS cascodes, the translinear loop, the PMOS cascodes, the PMOS mirrors and the PMOS bias copies. Each matched group is split into equal units that sit in one row in common centroid, with a dummy at each end. The X copies read XM20 XM22 XM24 XM22 XM20 (and the same for XM14 to XM19 and for the cascodes), the Z- mirrors read XM28 XM26 XM28 and XM32 XM30 XM32, and the bias copies read XM1 XM2 XM1 XM3 XM2 XM1 XM2 XM1 with XM4 beside them and XM6 XM6 XM6 XM5 XM6 XM6 XM6 XM6 XM5 XM6 XM6 XM6 with XM7 beside them. Sources and drains are joined by met2 buses across each row, rows are joined by met3 columns, and met4 and met5 are left free.

The cell is 64.265 um wide and 113.5 um tall. All ports are met3 rectangles with at least 1 um of clear met3 around them.

====  ==============================  ==========================
port  place (x, y in um)              notes
====  ==============================  ==========================
vdd   0 to 64.265, 110.5 to 113.5     rail along the top edge
vss   0 to 64.265, 0 to 3.0           rail along the bottom edge
bias  0 to 2.5, 100.95 to 103.45      left edge
zn    0 to 2.5, 38.0 to 40.5          left edge
zp    61.765 to 64.265, 77.0 to 79.5  right edge
y     61.765 to 64.265, 56.5 to 59.0  right edge
x     61.765 to 64.265, 49.0 to 51.5  right edge
====  ==============================  ==========================

Translinear loop
----------------

The loop row reads XM10, XM12, XM13, XM11 from left to right. The loop sums Vgs12 + Vsg13 against Vgs10 + Vsg11, so a linear gradient cancels when the centroids of XM12 and XM13 add up to those of XM10 and XM11. This order meets that with XM12 and XM13 side by side in the middle, which also keeps x short. XM13 and XM11 are each folded into two halves above and below the row centre, and XM10 is placed so that the sum balances to the grid. XM10 and XM12 each sit in their own deep n-well from the kit's generator, 1.13 um larger than the device and its tap ring on every side, and the n-well rings are tied to vdd. XM11 and XM13 sit in their own n-wells, and every tap ring is tied to its device's source.

Figures
-------

The cccii block bench at tt with the default 80 uA (40 uA where marked) on the schematic (``signoff sim signoff/sasbiq.toml cccii --corner tt --samples 0``) and on the extracted cell, with ``parasitics = "c"``. The extracted run used a scratch copy of the bench without its device probes, because Magic renumbers the devices and ngspice then stops on ``@m.xdut.xm10...``. So spare_mv was not measured on the extraction.

==================  =========  =========
figure              schematic  extracted
==================  =========  =========
rx_ohm              424.43     424.43
rx40_ohm            714.54     714.54
gx_phase_deg        -1.120     -1.798
gx_phase40_deg      -1.695     -2.808
zp_phase_deg        -1.534     -1.761
zn_phase_deg        -2.460     -2.874
zp_phase40_deg      -2.390     -2.774
zn_phase40_deg      -3.970     -4.686
zp_error_pct        2.98       3.35
zn_error_pct        4.47       5.17
zn_error40_pct      7.77       8.93
cy_ff               37.3       69.4
cz_ff               229.7      265.6
beta_p, beta_n      1.0124,    1.0124,
                    1.0115     1.0114
idd_ua              541.81     541.81
==================  =========  =========

The DC figures do not move, since the extraction adds capacitance only. The phases do. We found the nets by rerunning the extracted deck with the capacitors of one net removed. Of the 0.68 degree that gx_phase_deg gains, yp accounts for 0.36, yn for 0.16 and x for 0.06 (x is held by a source in this bench). yp carries 202 fF, of which 63 fF is XM11's own n-well to the substrate (0.12 fF/um2 over 522 um2) and most of the rest is XM11's own finger coupling and the route up to XM2. The zp phase moves through top (0.14 degree) and bot (0.06), and the zn phase through top, rp, rn and bot (0.14, 0.10, 0.08 and 0.06). Most of this is the devices' own strip coupling (top to x 15 fF, bot to x 28 fF) and the routes from one half of the cell to the other, so none of it has a cheap mend in this floorplan. The deep n-well overlaps put 9.5 fF on x and 1.9 fF on yn, well below the 43.6 fF and 11.4 fF that the schematic used to carry.

Problems met
------------

The kit's deep n-well proc reads the box in internal units, so with the box set in microns it refused the region as narrower than 3 um. The script switches to internal units around the call.

Via1 on the generator's 0.23 um source and drain strips failed met1 enclosure in both decks (Magic via.5a - via.4a, KLayout via.5a), because a via1 is at least 0.26 um wide. Every strip via now gets a 0.32 um met1 pad. Vias on the gate rows sit 0.03 um off the row, away from the diffusion, which gives the 0.085 um enclosure without coming within 0.14 um of the strips.

LVS first merged bot into vss, because the NMOS cascode row's dummy bus and its bot bus shared one slot and the bot column dropped a via onto both. The dummies now have a slot of their own.

Gate rows of neighbouring units of unequal width (XM26 and XM28, XM30 and XM32) step by 0.125 um. A gate via placed next to the step left a 0.12 um met1 notch (met1.2), so the rn and rp columns now land on the centres of XM28 and XM32.

Figures: ``signoff run`` on a scratch configuration of kind analog with ``--only drc,lvs`` (both pass), and ``signoff sim`` at tt on a scratch configuration of kind models that gives the cell its layout, extracted.
