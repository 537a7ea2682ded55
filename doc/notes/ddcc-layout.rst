DDCC layout
===========

The DDCC is drawn in layout/sasbiq_ddcc.tcl as seven rows of kit devices, with a routing channel between each pair of rows. Every MOS has its gate contacts at the bottom only, so its source and drain strips rise on met1 into the channel above and its gate drops into the channel below. A channel holds one met2 track per net. Nets that meet more than one channel are joined by met3 trunks, which run over the devices near their own taps, and the DC bias nets run in a corridor on the west side. The cell is 109.22 um wide and 214.045 um tall.

From the south, the rows are:

=====  ============================================================================
Row    Contents
=====  ============================================================================
0      tails XMTA1/2 and XMTB1/2 (each pair interdigitated), XMS, XMB2, XMB3, XMB7, XMB6, XMB10
1      input pairs in one deep n-well, ABBA with end dummies, one p-well per piece
2      N side of the current sensing (XN1 and XNZP interdigitated, Z copies beside), then the NMOS mirror
3      XM4 and XMN in a second deep n-well, each on its own p-well
4      P side of the current sensing (XP1 and XPZP interdigitated), XPC cascodes, XM3 and XMP on own n-wells
5      XMF1/2 (common centroid, end dummies), XMT, XMB0, XMB1, XMB5, XMB9, XMB4, XMB8, then XMPC1/2
6      bias replica resistors, XRSA, XRSB, XRZ and XCC
=====  ============================================================================

Each input transistor is split into two single-finger pieces, placed ABBA along row 1 for each pair. The two middle pieces of XM2A (or XM2B) share one p-well, and each outer piece of XM1A (or XM1B) has a p-well of its own. The p-wells are compartments of one deep n-well, split by n-well walls 1.0 um wide that join the deep n-well's ring. Every compartment's guard ring is tapped to the piece's source. The dummies at the ends of each pair sit in compartments of their own on vss.

The long replica resistors are drawn as series strings of units of the same width, which LVS merges. XRPC is six units of 43.2 um, XRNC three of 43.065 um and XRPZ and XRNZ four of 42.8 um each. Every extra unit adds the model's contact head, about 280 ohm at tt, so the drawn strings are 1.9 to 2.3 % above the schematic's single resistors.

Ports
-----

Every port is a met3 pin of 2 um by 2 um with 1 um of clear met3 around it, except the rails.

=====  ===============================  ===========================
Port   Pin (um, lower left to upper right)  Edge
=====  ===============================  ===========================
vss    0, 0 to 109.22, 3.0              south rail
vdd    0, 211.045 to 109.22, 214.045    north rail
bias   4.0, 4.25 to 6.0, 6.25           south
y1     34.0, 4.25 to 36.0, 6.25         south
y2     37.0, 4.25 to 39.0, 6.25         south
y3     40.0, 4.25 to 42.0, 6.25         south
zp     70.0, 4.25 to 72.0, 6.25         south
zn     88.0, 4.25 to 90.0, 6.25         south
xs     107.22, 89.385 to 109.22, 91.385  east
x      107.22, 93.885 to 109.22, 95.885  east
=====  ===============================  ===========================

x and xs are on the east edge, one above the other in one met3 column, next to XMN and XMP. They are separate nets in the cell.

Note that XCC's generator draws met4 over the capacitor, and its top plate comes down on a met4 strip to a via3 at the a track. This met4 stays within x = 90.4 to 96.4 um and y = 154.2 to 165.5 um, and the top level must route around it.

Failures met on the way
-----------------------

The first DRC run gave met1.2 and via.2 errors where a riser from the row below and a riser from the row above landed on one track less than a via pitch apart (both on vdd, or both on vss). Taps of one track that close now share a single via and a met1 bridge.

The kit's deep n-well proc reads the box in internal units, so it must run under ``units internal``. Under ``units microns`` it refused the box as narrower than 3 um.

Extracted figures
-----------------

The ddcc block bench was run at tt with IB1 = 80 uA and IB2 = 40 uA, on the schematic (``signoff sim signoff/sasbiq.toml ddcc --corner tt --samples 0``) and on the extracted cell with parasitics c (a scratch configuration of kind models that gives sasbiq_ddcc its layout).

==================  =========  =========
Figure              Schematic  Extracted
==================  =========  =========
y_to_x_gain         0.98199    0.98404
y_to_x_phase_deg    -1.923     -2.999
z_plus_gain         1.0022     1.0019
z_plus_phase_deg    -1.549     -1.633
z_minus_gain        1.3506     1.3494
z_minus_phase_deg   -2.453     -2.917
x_offset_mv         -5.662     -5.469
idd_ua              722.81     723.76
input_range_mv      67.38      66.88
==================  =========  =========

The phase from Y1 to X moves by about 1.1 degrees, and node a causes it. On the schematic, 50 fF from a to vss alone moves the phase to -3.25 degrees, while the same wiring added to gn and gp, d1 and d2, x, pd and nd, or the pair sources moves it by 0.1 degree or less. The first cut had the mirror at the west end and every trunk in the west corridor, which gave a 91 fF and -4.70 degrees. With the mirror and XMPC1/2 moved east beside XM3 and XM4, and the trunks over the devices, a carries 39 fF and the phase is -3.00 degrees. The rest of a's wiring is the trunk from row 2 to row 5 and the coupling to d2 inside XMPC2.
