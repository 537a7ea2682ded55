DDCC input stage headroom
=========================

With its bias made constant, the DDCC first kept the telescopic input stage of the first cut, with the NMOS cascode gates on two stacked diodes. Those diodes put the pair drains near one threshold above ground, about 0.61 V at ss_cold and 0.51 V at ff_hot, while the input common mode is half the supply. At ff_hot the input devices ran with 0.10 to 0.12 V across them against a saturation voltage of 0.13 V, and the mirror cascode MP1 was in triode, so the X offset rose to 41 mV. At ss_cold the stage output sat at 0.66 V, below the 0.61 V pair drain plus a saturation voltage, which put the output cascode in triode. No fixed cascode bias fits both corners once the inputs swing 0.2 V.

We folded the stage. The pair drains now sit 0.3 V under vdd on PMOS sources, and PMOS cascodes fold the signal into a low-voltage NMOS cascode mirror. The input devices keep more than 1 V across them at every corner, so the pairs' common-mode range is set by the tails alone. The fold costs 60 uA a side at tt.

The input devices sit in their own p-wells with the body on the source, and the tails are split with 6.3 kOhm of res_high_po between the sources of each pair. At 45 uA a tail, I_T Rs is 0.28 V at tt.

Figures: operating points of the DDCC with R1 and the hp load, from ngspice runs of the schematic in a scratch folder at ss_cold, tt and ff_hot.
