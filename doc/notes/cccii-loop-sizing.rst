CCCII loop sizing for a steady offset and Rx
============================================

The translinear loop of the CCCII is the two followers (XM10, XM11) against the X stage (XM12, XM13). With the loop NMOS in their own p-wells and every body on its source, the thresholds cancel around the loop, and what is left to size is how the X-stage current and the X-to-Y offset move with IB, temperature, process and supply.

Offset against IB
-----------------

We started from equal k'W/L for the NMOS and PMOS of the loop, which in square law makes Vsg_p - Vgs_n independent of the current. It does not work with these devices. The pfet_01v8_lvt has a much weaker subthreshold slope than the nfet_01v8_lvt (gm/I tops out near 19 per volt at tt against 25), so at any sensible width ratio the PMOS sit in stronger inversion than the NMOS and the offset drifts with IB.

Working the loop through with a = 1/(gm/I) of each device gives the slope of the offset against ln(IB) as

    (a11 a13 - a10 a12) / (a12 + a13)

so the offset holds when (gm/I)10 (gm/I)12 = (gm/I)11 (gm/I)13. The cell meets this with a dense XM10 (8/0.18 at 5/4 IB) and a sparse XM11 (500/0.5 at 3/4 IB). The offset then moves 4.4 to 7.5 mV between 40 and 80 uA at the five corners (table below). The first cut moved 18 to 22 mV in the scratch deck described below. The followers ran at half these currents and widths until the phase work of CCCII phase lag and copy error at 10 MHz, which doubled both and left the densities alone.

Rx over the corners
-------------------

The same inversion levels set the temperature coefficient of the loop current. Followers denser than the X stage make the current rise with temperature, which offsets the fall of gm/I, so Rx stays flat. An early sizing with XM10 8/0.25, XM11 120/0.35, XM12 60/0.25 and XM13 90/0.35 read Rx from 689 Ohm (ff_hot) to 927 Ohm (ss_cold) and moved the offset 12 to 13 mV between 40 and 80 uA. Taken with the corner spread that the first cut's f0 shows apart from Rx, that would have spread f0 by about 1.73, more than the 1.69 that 7.35 to 12.4 MHz allows. With the committed cell the ac bench reads f0 from 7.75 (ss_cold) to 11.74 MHz (ff_cold), a spread of 1.51 (`signoff sim signoff/sasbiq.toml ac` at the five corners on commit 15db92d, schematic).

Much of that spread came from the supply. Every loop device sees a drain voltage that follows vdd/2, and the bias copies (L = 0.5) and the X-stage PMOS (L = 0.35) have a poor output resistance, so the loop current rose 18 % from 1.71 to 1.89 V at tt. The ss corners run at 1.71 V and the ff corners at 1.89 V, which adds this rise to the spread of the passives. The bias copies are now L = 1 and XM11, XM13 are L = 0.5, and the rise is 6.4 % (79.8 to 84.9 uA at tt).

Apart from the table below, the figures of these sections come from operating points of the cell in a scratch deck that has the cccii bench's sources and the sign-off model files (schematic), with Y set where the X current is zero.

Result
------

cccii bench, `signoff sim signoff/sasbiq.toml cccii` at each corner on commit 15db92d (schematic):

=========  ======  ======  ======  ========  ========  =========  =====  ======  ======  ======
corner     rx80    rx40    rx160   offset40  offset80  offset160  spare  idd     gx      zp, zn
=========  ======  ======  ======  ========  ========  =========  =====  ======  ======  ======
tt         424     715     264     -220.0    -213.8    -208.6     139.6  541.8   -1.40   -1.59, -2.57
ss_cold    457     805     289     -59.6     -53.9     -50.8      61.6   436.8   -1.51   -1.50, -2.46
ss_hot     425     700     280     -237.7    -233.3    -230.2     75.3   589.3   -1.65   -1.67, -2.70
ff_cold    432     753     256     -184.9    -177.4    -171.7     199.0  482.6   -1.15   -1.50, -2.43
ff_hot     421     686     267     -364.5    -358.2    -352.3     204.8  644.9   -1.42   -2.19, -3.40
=========  ======  ======  ======  ========  ========  =========  =====  ======  ======  ======

Rx in Ohm at 80, 40 and 160 uA, offsets and spare in mV, idd in uA at 80 uA, phases in degrees at 10 MHz and 80 uA.

Y swing
-------

With X held, yp sits at x + Vgs12 and yn at x - Vsg13, so the room for the follower sources XM2 and XM6 does not depend on the offset. With Y moved 0.2 V either side of its level, the least margin of XM2, XM6, XM10 and XM11 is 30 mV at tt and 80 uA, 78 mV or more at ff_cold and ff_hot, and 125 mV or more at every corner but ss_cold at 12.5 uA. XM2 sets it with Y high. It carries 3/4 IB in the width that carried 3/8 IB before the followers' current was doubled, which costs it about 30 mV against the first sizing. The ss corners do not make it at 80 uA: XM2 falls 21 mV into triode at ss_hot, and at ss_cold XM6 and XM2 fall 33 and 39 mV into triode, while at 12.5 uA XM6 keeps 47 mV. At ss_cold vdd/2 - Vgs12 is only about 0.2 V, so a 0.2 V swing leaves XM2 nothing, and that case needs a different input stage rather than sizing. These figures are operating points of the committed cell (commit 15db92d) in a scratch deck with the cccii bench's sources and the sign-off models and start-up file, with Y at its level plus and minus 0.2 V.
