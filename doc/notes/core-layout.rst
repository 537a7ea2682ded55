Core layout
===========

layout/sasbiq_core.tcl places the four drawn blocks and wires them on met4 and met5, which every block leaves free. The two CCCIIs sit side by side in the bottom row, the DDCC sits above a routing channel of 51.5 um, the R1 and R2 array sits against the DDCC's east edge with its x port level with the DDCC's, and the MIM array fills the east side. The channel holds one met5 trunk per net (vdd, bias_c1, bias_c2, vcm, qn, bp, lp, vin, bias_ddcc, vss, from the bottom), and every block port drops to its trunk on a met4 column through a via3 and a via4. The CCCIIs' side ports first step sideways into the gap between the two cells, the lowest port to the farthest column, so that no step crosses another port's column. x is a met4 bridge of 12 um from the DDCC to R1, and x, xs and hp are labelled there in the top cell. vdd and vss also have a strap above the DDCC and below the CCCIIs, joined to the channel trunks by met4 columns at the west edge.

The core is 427.2 um by 393.0 um (signoff's figure sasbiq_core.area_um2 = 167,890 um2). The MIM array takes 67,228 um2, and the DDCC 23,378 um2 and each CCCII 7,294 um2 of it. A strip of about 240 um by 100 um above the MIM array is empty, because the array's lp port sets its height against the channel.

Figures
-------

The whole ``signoff run signoff/sasbiq.toml`` on the tree 4b7b15e simulated the extracted core, and ``signoff sim --schematic`` of the same benches on that tree the schematic without wire estimates. Every binding row holds at all five corners on the extraction. The figures that moved most:

======================  ======================  ======================
figure                  schematic               extracted
======================  ======================  ======================
f0 at tt                9.556 MHz               9.458 MHz
f0 over the corners     7.71 to 11.70 MHz       7.65 to 11.51 MHz
HP at 5 f0, worst       0.28 dB                 0.33 dB
ddcc_bandwidth          19.8 to 24.9            12.8 to 16.1 (at least 10)
ddcc_bandwidth_default  26.0 to 34.0            16.9 to 22.0 (at least 15)
stability               59.9 to 71.9 deg        64.2 to 70.4 deg
return_balance          -42.9 to -50.9 dB       -41.1 to -54.5 dB
settle, worst           0.0031 mV               0.095 mV
noise, worst            295 uV                  307 uV
======================  ======================  ======================

The DDCC's loop is the block that loses most. Its own extraction puts 39 fF of wiring on node a (see the note on the DDCC layout). The loop's crossing falls by about a third but stays above both own rows. The phase margin at that crossing is larger, which fits a crossing that has moved down and away from the loop's higher poles, although no run separated the two. return_balance at ff_hot keeps 1.1 dB, because the drawn CCCII's Z- lags more than the schematic's and the DDCC's Z- ratio of 4/3 was set on the schematic.

Problems met
------------

Magic writes a resistor cell without its rpm layer (86/20) when the same session writes that cell into a second GDS. The first whole build wrote each block's GDS and then the core's, so every res_high_po in the core had lost its implant, and the kit's KLayout deck reported rpm.1a at every strip of R1 and R2. The block GDS alone was clean, and a session that wrote the resistor array twice showed the same loss on its second write. `make layout` now starts one Magic session per GDS (sasbiq_ddcc, sasbiq_cccii, sasbiq_core), and write_cell writes only the cell that the session was started for.

LVS first reported vdd and vss shorted. The vdd and vss columns at the west edge were 3 um wide at a 3 um pitch, so they touched. The vdd column moved 2 um west.

The channel trunks were first laid at a 4 um pitch, which leaves 1.5 um between a 3 um trunk and its neighbour against the 1.6 um met5 spacing (m5.2). They now keep 2 um, with lp held level with the MIM array's lp port.

Two benches read names that the extraction renumbers. The noise post took R1's share of the output noise by instance name, and the cccii bench reads the operating points of named devices for cccii_headroom. The signed-off noise bench now prints the total alone, and the cccii bench keeps the schematic CCCII. Its DC operating points cannot move with a capacitance-only extraction, and the cell has no resistor.

When C1 and C2 became eight units each, the MIM array lost a row and its bp port fell from 141 to 121 um, below the bp trunk at 137 um. The riser from the port to the trunk was drawn from the trunk's y to the port's y as a box, which Magic then drew from the port's top edge up and left 0.2 um of met5 short of the via4 on the port. DRC reported met5 spacing and area at the port, and LVS found the eight C1 top plates on a net of their own. The riser now spans the lower to the higher of the two. The array's lp port no longer sits level with the lp trunk either, so the trunk ends on a via4 over the array's lp spine.
