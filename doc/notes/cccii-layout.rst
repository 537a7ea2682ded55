CCCII layout
============

The CCCII is drawn in layout/sasbiq_cccii.tcl as seven rows of kit devices. From the bottom they are the NMOS bias copies, the NMOS mirrors, the NMOS cascodes, the translinear loop, the PMOS cascodes, the PMOS mirrors and the PMOS bias copies. Each matched group is split into equal units that sit in one row in common centroid, with a dummy at each end. The X copies read XM20 XM22 XM24 XM22 XM20 (and the same for XM14 to XM19 and for the cascodes), the Z- mirrors read XM28 XM26 XM28 and XM32 XM30 XM32, and the bias copies read XM1 XM2 XM1 XM3 XM1 XM2 XM1 with XM4 beside them and XM6 XM6 XM6 XM5 XM6 XM6 XM6 XM6 XM5 XM6 XM6 XM6 with XM7 beside them. The replica stacks sit at the west end of the bias rows, XM8 over XM35 for casn and XM9 over XM34 for casp.

Sources and drains are joined by met2 buses across each row. Every net that passes from one row to another runs on met3 in one channel, about 10 um wide, between the deep n-wells of XM10 and XM12, and the links between a mirror row and its cascode row run on met3 just east of it. Over the rest of the loop row met3 carries only x. met4 and met5 are left free for the core.

The cell is 64.265 um wide and 113.5 um tall, as before, and every port stays where the core expects it.

====  ==================================  ==============================================
port  place (x, y in um)                  notes
====  ==================================  ==============================================
vdd   0 to 64.265, 110.5 to 113.5         rail along the top edge
vss   0 to 64.265, 0 to 3.0               rail along the bottom edge
bias  0 to 2.5, 100.95 to 103.45          left edge
zn    0 to 2.5, 38.0 to 40.5              left edge
zp    61.765 to 64.265, 77.0 to 79.5      right edge
y     61.765 to 64.265, 56.5 to 59.0      right edge
x     61.765 to 64.265, 47.75 to 52.75    right edge, 5 um tall about the old centre
====  ==================================  ==============================================

x
-

The X-stage sources of XM12 and XM13 and the taps of both wells sit on six met2 buses (two across XM12 and XM13, four more along the halves of XM13), and a met3 plate over XM12 and XM13 joins them through runs of via2 along each bus. The plate goes on over the lower half of XM11 to the x pin, so the pin is part of it. The core's drop from the pin to vcm (one via3 and a met4 path) is outside the cell.

Runs of the drawn cell alone, ``python3 runs/cccii_rc.py`` (runs/cccii_rc.md, tree 7ad9848), read Rx at 80 uA and tt as 422.74 Ohm on an RC extraction against 419.32 Ohm on the schematic, 0.82 % over. The first layout of this round read 0.10 % over with the sink mirror at L = 1 and 1.02 % with it at L = 0.5, where a shorter XM6 follows its source voltage more closely. Supply buses on one more slot of each bias row, tied to the rails by met3 stubs every 6 um east of the channel, brought it to 0.82 %.

Translinear loop
----------------

The loop row reads XM10, XM12, XM13, XM11 from left to right. The loop sums Vgs12 + Vsg13 against Vgs10 + Vsg11, so a linear gradient cancels when the centroids of XM12 and XM13 add up to those of XM10 and XM11. XM13 is folded into two halves of 15 fingers above and below the row centre. XM11 has 23 fingers, so its halves have 12 and 11, and the smaller one is shifted by half a pitch to share the larger one's centre. XM10 is placed so that the sum balances to the grid. XM10 and XM12 each sit in their own deep n-well from the kit's generator, 1.13 um larger than the device and its tap ring on every side, and the n-well rings are tied to vdd. XM11 and XM13 sit in their own n-wells, and every tap ring is tied to its device's source.

Figures
-------

``python3 runs/cccii_zlag.py tt ff_hot`` (runs/cccii_zlag.md) compares the drawn cell, capacitance only, with its schematic. DC does not move (Rx at 80 uA 420.2 Ohm on both at tt). The phases do. At 40 uA and tt the Y-to-X phase at 10 MHz reads -2.12 against -1.12 degrees and the Y-to-Z- phase -7.69 against -5.84 degrees. Most of it is the fringe capacitance of each device's gates to its own strips, which BSIM does not carry. In an extraction of the first layout of this round, yp carried 137 fF (58 fF of it XM11's n-well to the substrate) and yn 109 fF (28 fF to x from XM13's gates, 23 fF to sink from XM6's drains and gates). The cccii bench keeps the schematic CCCII, because the extraction renumbers the devices whose operating points it reads.

Problems met
------------

The kit's deep n-well proc reads the box in internal units, so with the box set in microns it refused the region as narrower than 3 um. The script switches to internal units around the call.

Via1 on the generator's 0.23 um source and drain strips failed met1 enclosure in both decks (Magic via.5a - via.4a, KLayout via.5a), because a via1 is at least 0.26 um wide. Every strip via gets a 0.32 um met1 pad. Vias on the gate rows sit 0.03 um off the row, away from the diffusion, which gives the 0.085 um enclosure without coming within 0.14 um of the strips.

Gate rows of neighbouring units of unequal width step by up to 0.275 um. A gate via next to the step leaves a met1 notch (met1.2), so the rn, rp and bot columns land on the centres of XM28_2, XM30 and XM20_1, which the script checks.

With XM10 at the west edge, the vdd bus of its drain ended between the ring via of its deep n-well and the supply spine's via and left 0.03 um met2 notches (met2.2). The bus now starts at the ring via.

The gate rows of the wider replicas XM9 (5.3 um) and XM8 (3.2 um) fall on the bias rows' bus slots, so their gate vias could not reach a column. Both are diodes, so casp and casn leave through the drain strip on a bus of their own (slot -1), and the gate vias of XM34 and XM35 land on that bus.

With the sink mirror at L = 0.5, XM7 (6 um) no longer reaches slot 4, so casp leaves the NMOS bias row on slot 1. Ten XM6 fingers of 13 um did not fit between the taps of that row, so XM6 stays at 12.3 um fingers.

An RC extraction of the cell has about 18,000 resistors, and ngspice needs gmin stepping at each DC point, about 10 s each. runs/cccii_rx.sp finds the Y level with a 50 mV sweep and then a 1 mV one about it, which takes about 6 minutes in all.

DRC and LVS: ``signoff run signoff/sasbiq_core.toml --only drc,lvs`` passes for sasbiq_cccii and sasbiq_core on commit 7ad9848 (Magic and KLayout DRC, netgen LVS).
