DDCC layout
===========

The DDCC is drawn in layout/sasbiq_ddcc.tcl as eight rows of kit devices, with a routing channel between each pair of rows. Every MOS has its gate contacts at the bottom only, so its source and drain strips rise on met1 into the channel above and its gate drops into the channel below. A channel holds one met2 track per net, with the nets of the row below ahead of those of the row above, so that a riser from below never crosses a drop from above. Nets that meet more than one channel are joined by met3 trunks, which run over the devices near their own taps, and the DC bias nets run in a corridor on the west side. The cell is 109.19 um wide and 233.135 um tall (25,456 um2).

From the south, the rows are:

=====  ============================================================================
Row    Contents
=====  ============================================================================
0      tails XMTA1/2 and XMTB1/2 (each pair interdigitated), XMS, XMB2, XMB3, XMB7, the ncas cell (XMB6, XMB12A/B), the ncz cell (XMB10, XMB13A to D)
1      input pairs in one deep n-well, ABBA with end dummies, one p-well per piece
2      N side of the current sensing (XN1 and XNZP interdigitated, Z copies beside), then the NMOS mirror
3      XM4 and XMN in a second deep n-well, each on its own p-well
4      P side of the current sensing (XP1 and XPZP interdigitated), then XM3 and XMP on own n-wells with XMP above XMN
5      the P sensing cascodes, two XPC1 units for each XPCZP unit, in the column order of row 4
6      XMF1/2 (common centroid, end dummies), XMT, XMB0, XMB1, XMB5, XMB9, XMB4, the pcz cell (XMB8, XMB11), then XMPC1/2
7      XRPC, XRSA, XRSB, the Z+ lead capacitor XCFF, XRZ and XCC
=====  ============================================================================

Each input transistor is split into two single-finger pieces, placed ABBA along row 1 for each pair. Every piece has a p-well of its own, the two middle XM2A (or XM2B) pieces as well as the outer XM1A (or XM1B) ones, so every piece has an n-well wall 1.065 um from its gate on both sides. The p-wells are compartments of one deep n-well, split by n-well walls 1.0 um wide that join the deep n-well's ring. Every compartment's guard ring is tapped to the piece's source. The dummies at the ends of each pair sit in compartments of their own on vss.

The first release put the two middle pieces of each pair in one shared compartment, with walls 1.065 and 2.995 um from each gate, while the outer pieces saw 1.065 um on both sides. ABBA cancels a gradient along the row but not that difference, and the kit's models carry no well-proximity terms, so no simulation shows it. The extra wall makes each pair 1.7 um longer, and the pins y1 to y3 moved 2 um east with the pairs' centre.

The P sensing units (14/0.7) and their cascodes (two-finger units of 15/0.35) are too wide for one row since the sensing mirror was lengthened (design note on the DDCC sensing cascodes at ff_hot), so the cascodes have row 5 to themselves. The drains of the sensing units rise into channel 5 and the cascodes' sources into channel 6, and five met3 trunks at the west end of the rows join ps1, pz1, pz2, ps2 and pz3 across row 5.

The triode replicas of the bias cells are minimum-width devices in series: XMB12A/B and XMB13A to D sit side by side in row 0, joined through channel 1. XRPC is drawn as six units of 40 um, which LVS merges. Every extra unit adds the model's contact head, about 280 ohm at tt, so the drawn string is about 2 % above the schematic's single resistor.

Ports
-----

Every port is a met3 pin of 2 um by 2 um with 1 um of clear met3 around it, except the rails.

=====  ===============================  ===========================
Port   Pin (um, lower left to upper right)  Edge
=====  ===============================  ===========================
vss    0, 0 to 109.19, 3.0              south rail
vdd    0, 230.135 to 109.19, 233.135    north rail
bias   4.0, 4.25 to 6.0, 6.25           south
y1     36.0, 4.25 to 38.0, 6.25         south
y2     39.0, 4.25 to 41.0, 6.25         south
y3     42.0, 4.25 to 44.0, 6.25         south
zp     70.0, 4.25 to 72.0, 6.25         south
zn     88.0, 4.25 to 90.0, 6.25         south
xs     107.19, 91.625 to 109.19, 93.625  east
x      107.19, 96.125 to 109.19, 98.125  east
=====  ===============================  ===========================

x and xs are on the east edge, one above the other in one met3 column, next to XMN and XMP. They are separate nets in the cell.

Note that the generator draws met4 over each capacitor, and each top plate comes down on a met4 strip to a via3 at its track in channel 7 (a for XCC, x for XCFF). This met4 stays within x = 90.4 to 96.4 um and y = 177.0 to 187.8 um for XCC, and x = 64.3 to 74.4 um and y = 177.6 to 191.8 um for XCFF, and the top level must route around it. XCFF's x track in channel 7 reaches the east column, where the x trunk now runs up from channel 4, and its bottom plate drops on met3 to a zp track that the zp trunk reaches.

Failures met on the way
-----------------------

The first DRC run gave met1.2 and via.2 errors where a riser from the row below and a riser from the row above landed on one track less than a via pitch apart (both on vdd, or both on vss). Taps of one track that close now share a single via and a met1 bridge.

The kit's deep n-well proc reads the box in internal units, so it must run under ``units internal``. Under ``units microns`` it refused the box as narrower than 3 um.

Extracted figures
-----------------

The ddcc block bench was run at tt with IB1 = 80 uA and IB2 = 40 uA, on the schematic (``signoff sim signoff/sasbiq.toml ddcc --corner tt --samples 0 --schematic``) and on the cell extracted from build/layout/sasbiq_ddcc.gds with parasitics c, which is what signoff/sasbiq.toml simulates (the same command without ``--schematic``), both on commit 9fb8faa.

==================  =========  =========
Figure              Schematic  Extracted
==================  =========  =========
y_to_x_gain         0.98062    0.98293
y_to_x_phase_deg    -1.949     -3.045
z_plus_gain         0.98697    0.98705
z_plus_phase_deg    -1.183     -1.259
z_minus_gain        1.3219     1.3224
z_minus_phase_deg   -4.337     -4.851
x_offset_mv         -6.008     -5.783
idd_ua              706.55     707.49
input_range_mv      68.61      68.06
spare_mv            97.79      103.7
==================  =========  =========

The first release's cell read, in the same order, 0.98199 and 0.98404, -1.923 and -2.999 degrees, 1.0022 and 1.0019, -1.549 and -1.633 degrees, 1.3506 and 1.3494, -2.453 and -2.917 degrees, -5.662 and -5.469 mV, 722.81 and 723.76 uA, and 67.38 and 66.88 mV. Z- lags about 2 degrees more than before, from the longer sensing mirror, and the extraction adds about 0.5 degree to it.

The phase from Y1 to X moves by about 1.1 degrees, and node a causes it. On the schematic, 50 fF from a to vss alone moves the phase to -3.25 degrees, while the same wiring added to gn and gp, d1 and d2, x, pd and nd, or the pair sources moves it by 0.1 degree or less. The first cut had the mirror at the west end and every trunk in the west corridor, which gave a 91 fF and -4.70 degrees. With the mirror and XMPC1/2 moved east beside XM3 and XM4, and the trunks over the devices, a carries 39 fF and the phase is -3.00 degrees. The rest of a's wiring is the trunk from row 2 to row 5 and the coupling to d2 inside XMPC2.
