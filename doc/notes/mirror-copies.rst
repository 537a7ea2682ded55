Mirror copy errors
==================

Both conveyors first copied currents with pfet_01v8_lvt at L = 0.5 um and no cascode on the diode side. That device loses about half of its current per volt of drain-source voltage, so copies at a higher drain voltage than their diode ran heavy: the CCCII follower bias currents came out 50% high at tt and the DDCC Z copies 30% off. The bias copies now use L = 1 um, and the Z mirrors have low-voltage cascodes on both the diode and the output side.

With L = 0.35 um cascodes the CCCII Z gains were still 3 to 6% off, from drain-induced barrier lowering in the short cascodes. They are now L = 1 um, with their bias diodes sized again.

In the DDCC a single dense diode first biased every PMOS cascode. It left the diode-side cascodes in triode at tt, ss_hot and ff_hot, which gave an 11.8 mV offset and a 3.7% Z- error at ff_hot. The Z-mirror cascodes now have their own replica bias. At ff_hot some diode-side cascodes are still in triode (down to -136 mV at IB1 = 80 uA), so the Z error there stays open.

Figures: the cccii block bench and operating points of the DDCC at tt and ff_hot, from ngspice runs of the schematic of each version.

The folded DDCC replaced that replica bias with a resistor drop and moved the Z cascodes to L = 1 um, as the note on the DDCC Z copy error describes.
