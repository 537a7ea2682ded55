CCCII loop sizing for a steady offset and Rx
============================================

The translinear loop of the CCCII is the two followers (XM10, XM11) against the X stage (XM12, XM13). With the loop NMOS in their own p-wells and every body on its source, the thresholds cancel around the loop, and what is left to size is how the X-stage current and the X-to-Y offset move with IB, temperature, process and supply.

Offset against IB
-----------------

We started from equal k'W/L for the NMOS and PMOS of the loop, which in square law makes Vsg_p - Vgs_n independent of the current. It does not work with these devices. The pfet_01v8_lvt has a much weaker subthreshold slope than the nfet_01v8_lvt (gm/I tops out near 19 per volt at tt against 25), so at any sensible width ratio the PMOS sit in stronger inversion than the NMOS and the offset drifts with IB.

Working the loop through with a = 1/(gm/I) of each device gives the slope of the offset against ln(IB) as

    (a11 a13 - a10 a12) / (a12 + a13)

so the offset holds when (gm/I)10 (gm/I)12 = (gm/I)11 (gm/I)13. The cell meets this with a dense XM10 (4/0.18 at 5/8 IB) and a sparse XM11 (250/0.5 at 3/8 IB). The offset then moves 4.6 to 7.4 mV between 40 and 80 uA at the five corners (table below). The first cut moved 18 to 22 mV in the scratch deck described below.

Rx over the corners
-------------------

The same inversion levels set the temperature coefficient of the loop current. Followers denser than the X stage make the current rise with temperature, which offsets the fall of gm/I, so Rx stays flat. An early sizing with XM10 8/0.25, XM11 120/0.35, XM12 60/0.25 and XM13 90/0.35 read Rx from 689 Ohm (ff_hot) to 927 Ohm (ss_cold) and moved the offset 12 to 13 mV between 40 and 80 uA. Taken with the corner spread that the first cut's f0 shows apart from Rx, that would have spread f0 by about 1.73, more than the 1.69 that 7.35 to 12.4 MHz allows. With the committed cell the ac bench reads f0 from 7.80 (ss_cold) to 11.71 MHz (ff_cold), a spread of 1.50 (`signoff sim signoff/sasbiq.toml ac` at the five corners on commit 5b85508, schematic).

Much of that spread came from the supply. Every loop device sees a drain voltage that follows vdd/2, and the bias copies (L = 0.5) and the X-stage PMOS (L = 0.35) have a poor output resistance, so the loop current rose 18 % from 1.71 to 1.89 V at tt. The ss corners run at 1.71 V and the ff corners at 1.89 V, which adds this rise to the spread of the passives. The bias copies are now L = 1 and XM11, XM13 are L = 0.5, and the rise is 6.4 % (79.8 to 84.9 uA at tt).

Apart from the table below, the figures of these sections come from operating points of the cell in a scratch deck that has the cccii bench's sources and the sign-off model files (schematic), with Y set where the X current is zero.

Result
------

cccii bench, `signoff sim signoff/sasbiq.toml cccii` at each corner on commit e945f46 (schematic):

=========  ======  ======  ======  ========  ========  =========  =====  ======  ======  ======
corner     rx80    rx40    rx160   offset40  offset80  offset160  spare  idd     gx      zp, zn
=========  ======  ======  ======  ========  ========  =========  =====  ======  ======  ======
tt         415     699     258     -221.0    -214.7    -209.4     153.7  452.7   -2.42   -1.71, -2.80
ss_cold    445     787     279     -61.5     -55.7     -52.0      58.8   356.3   -2.62   -1.59, -2.66
ss_hot     413     680     270     -239.4    -234.9    -231.1     75.8   507.3   -2.83   -1.82, -2.97
ff_cold    426     744     252     -185.2    -177.8    -172.2     225.3  387.0   -2.02   -1.59, -2.63
ff_hot     413     672     262     -364.6    -358.4    -352.4     211.3  547.8   -2.45   -2.57, -3.78
=========  ======  ======  ======  ========  ========  =========  =====  ======  ======  ======

Rx in Ohm at 80, 40 and 160 uA, offsets and spare in mV, idd in uA at 80 uA, phases in degrees at 10 MHz and 80 uA.

Y swing
-------

With X held, yp sits at x + Vgs12 and yn at x - Vsg13, so the room for the follower sources XM2 and XM6 does not depend on the offset. With Y moved 0.2 V either side of its level, the least margin of XM2, XM6, XM10 and XM11 is 59 mV at tt and 80 uA and 110 mV or more at ff_cold and ff_hot, at 12.5 and 80 uA. The ss corners do not make it: XM2 keeps 6 mV at ss_hot and 80 uA, and at ss_cold XM6 keeps 45 mV at 12.5 uA while at 80 uA XM6 and XM2 fall 34 and 19 mV into triode. At ss_cold vdd/2 - Vgs12 is only about 0.2 V, so a 0.2 V swing leaves XM2 nothing, and that case needs a different input stage rather than sizing. These figures are operating points of the committed cell in the scratch deck, with Y at its level plus and minus 0.2 V.
