DDCC fold and mirror offset
===========================

The mismatch split puts most of the lp offset in the DDCC's folded stage. A current error dI in one side of the fold is corrected by pair A alone, since the bp integrator holds hp at vcm and the CCCIIs hold qn, so lp moves by dI (Rs/2 + 1/gm) of pair A, about 4.5 mV per uA. The input devices themselves refer one to one.

======================  ==========  ==========
device                  first DDCC  committed
======================  ==========  ==========
XMNL1, XMNL2            +/-6.75 mV  +/-6.78 mV
XMF1, XMF2              +/-4.7 mV   +/-4.8 mV
XMTB1, XMTB2            +/-1.9 mV   +/-2.2 mV
each input device       +/-1.9 mV   +/-1.9 mV
XMTA1, XMTA2            +/-1.9 mV   +/-1.9 mV
DDCC, root-sum-square   12.84 mV    13.05 mV
lp offset, all devices  14.06 mV    14.26 mV
======================  ==========  ==========

Shifts of lp for a one-sigma threshold move at tt, from `python3 runs/mismatch_split.py` on each cell. Pair B's tails now carry 1.2 times the current, which raises their share.

The offset row is not improved. Each cheap reduction we tried costs the loop speed that the note on DDCC overload recovery depends on:

- The error of XMNL is gm times its threshold spread, and the mirror pole at e1 is gm over the capacitance of e1. Degeneration lowers both by the same factor. With the gates near half of the node capacitance, a larger or smaller device does not help either. Halving XMNL's share therefore halves a pole that sits at about 650 MHz, against a loop that crosses at 184 to 370 MHz.
- XMF1 and XMF2 set the capacitance of the fold nodes d1 and d2. Source degeneration would leave their size but needs headroom that ff_hot does not have, because node a sits 0.25 V above x there.

===============================================================  ==========  ====================================================================
attempt                                                          DDCC share  cost
===============================================================  ==========  ====================================================================
XMNL 10/0.5 with 2.7 kOhm to vss, XMF in own 0.2 V degeneration  not run     Y-to-X gain 0.876 at ff_hot, XMPC2 in triode
the same with 0.13 V on XMF                                      not run     Y-to-X gain 0.911 at ff_hot
tails at L = 2 um, same W/L                                      not run     65.7 uA instead of 43 uA per tail, the fold starves
XMF at 204/1.5 only                                              not run     45.7 degrees at ff_cold, 0.58 Vpp cycle at ff_cold, 160/12.5 uA
XMNL 10/0.5 with 2.7 kOhm, XMF at 204/1.5                        7.75 mV     47.8 degrees at ff_cold, HP excess 0.35 dB at ff_hot, 0.84 Vpp cycle
the same with 19 fF across XRSB                                  not run     51.2 degrees at ff_cold, still a 0.89 Vpp cycle
===============================================================  ==========  ====================================================================

The sizing of the fifth row cuts XMNL's share by 2.8 and XMF's by 1.6 (+/-2.38 and +/-3.03 mV, lp offset 9.64 mV in all) and raises the Y-to-X gain at ff_hot to 0.974, because the degenerated mirror has more output resistance. It loses the settle case at ff_cold and 160/12.5 uA with the earlier CCCII with its followers at 5/8 and 3/8 of IB, and HP at 5 f0 with behavioural CCCIIs exceeds the ideal biquad by 0.35 dB at ff_hot. With the later CCCII with its followers at twice the current (the committed one) the same cells settle at every corner (0.0037 mV at most), but the stability row falls to 45.9 degrees at ff_cold, so the loop needs more margin before this sizing can be used.

Figures: `python3 runs/mismatch_split.py` on the first DDCC, the committed cell and the cells of the fifth row; the ddcc bench, a single-bias copy of the stab bench, the settle bench and the scratch core with behavioural CCCIIs through `signoff sim` on the variant cells, all on the schematic. Degrees are the DDCC loop's phase margin at IB1 = 80 uA.
