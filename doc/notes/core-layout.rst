Core layout
===========

layout/sasbiq_core.tcl places the four drawn blocks and wires them on met4 and met5, which every block leaves free. The two CCCIIs sit side by side in the bottom row, the DDCC sits above a routing channel of 51.5 um, the R1 and R2 array sits against the DDCC's east edge with its x port level with the DDCC's, and the MIM array fills the east side. The channel holds one met5 trunk per net (vdd, bias_c1, bias_c2, vcm, qn, bp, lp, vin, bias_ddcc, vss, from the bottom), and every block port drops to its trunk on a met4 column through a via3 and a via4. The CCCIIs' side ports first step sideways into the gap between the two cells, the lowest port to the farthest column, so that no step crosses another port's column. x is a met4 bridge of 12 um from the DDCC to R1, and x, xs and hp are labelled there in the top cell. vdd and vss also have a strap above the DDCC and below the CCCIIs, joined to the channel trunks by met4 columns at the west edge.

The core is 427.2 um by 393.0 um (signoff's figure sasbiq_core.area_um2 = 167,890 um2). The MIM array takes 67,228 um2, and the DDCC 23,378 um2 and each CCCII 7,294 um2 of it. A strip of about 240 um by 100 um above the MIM array is empty, because the array's lp port sets its height against the channel.

Problems met
------------

Magic writes a resistor cell without its rpm layer (86/20) when the same session writes that cell into a second GDS. The first whole build wrote each block's GDS and then the core's, so every res_high_po in the core had lost its implant, and the kit's KLayout deck reported rpm.1a at every strip of R1 and R2. The block GDS alone was clean, and a session that wrote the resistor array twice showed the same loss on its second write. `make layout` now starts one Magic session per GDS (sasbiq_ddcc, sasbiq_cccii, sasbiq_core), and write_cell writes only the cell that the session was started for.

LVS first reported vdd and vss shorted. The vdd and vss columns at the west edge were 3 um wide at a 3 um pitch, so they touched. The vdd column moved 2 um west.

The channel trunks were first laid at a 4 um pitch, which leaves 1.5 um between a 3 um trunk and its neighbour against the 1.6 um met5 spacing (m5.2). They now keep 2 um, with lp held level with the MIM array's lp port.

Two benches read names that the extraction renumbers. The noise post took R1's share of the output noise by instance name, and the cccii bench reads the operating points of named devices for cccii_headroom. The signed-off noise bench now prints the total alone, and the cccii bench keeps the schematic CCCII. Its DC operating points cannot move with a capacitance-only extraction, and the cell has no resistor.
