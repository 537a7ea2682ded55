DDCC PMOS follower well
=======================

With its body at vdd, the DDCC's PMOS X follower needed 0.87 to 0.98 V of source-gate voltage at ss_cold with its source at mid-rail. Its gate node then sat near 0 V, where no current sink can work. The follower (MP), its replica diode (MDP) and the level-shift follower (M3) now sit in their own n-wells, tied to their sources. This costs three extra wells in the layout, and their capacitance is only estimated in the wire capacitors so far.

Figures: operating points of the DDCC at ss_cold from ngspice runs of the schematic in a scratch folder.

The diamond follower of the folded DDCC has no MDP. Its gate followers M3 and M4 sit in their own wells on gn and gp, and the NMOS X follower MN sits in a p-well on x.
