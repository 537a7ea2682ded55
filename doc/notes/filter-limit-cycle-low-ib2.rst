Power-up limit cycles at IB2 = 12.5 uA
======================================

The re-sized CCCII has a steeper Rx law than the first cut (Rx goes as about IB^-0.72 between 40 and 160 uA, against IB^-0.6), because its X stage runs closer to weak inversion. CCCII2 then reaches a higher Q at the low end of IB2: the largest Q of the qtune bench, at IB2 = 12.5 uA, is 4.70 at tt and 3.80 to 7.20 over the corners (`signoff sim signoff/sasbiq.toml qtune` at the five corners on commit 5b85508, schematic). With the first cut's DDCC, whose input pairs leave their range near 0.37 V on hp, the filter can then lock into the same power-up limit cycle that the first cut showed at IB1 = 20 uA and at ss_cold.

We powered the whole filter up with vdd ramped over 1 us and read the band-pass swing over the last microsecond of 10 us. The deck is the ac bench's netlist at each corner with the transient in place of the AC run (schematic, core on commit 5b85508 against the first cut's CCCII, C1, C2 and R2 in the same deck). bp peak-to-peak in mV, 0 where the filter settles:

=======  =============  ===========  ==========  ===========  =============
corner   cell           80 / 12.5    20 / 40     20 / 12.5    80 / 100, 160 / 40
=======  =============  ===========  ==========  ===========  =============
tt       first cut      0            0           1121         0
tt       re-sized       838          0           1190         0
ss_cold  first cut      700          743         1187         0
ss_cold  re-sized       681          0           1357         0
ss_hot   first cut      0            0           0            0
ss_hot   re-sized       0            0           0            0
ff_cold  first cut      1097         1343        1518         0
ff_cold  re-sized       1230         0           1562         0
ff_hot   first cut      0            625         786          0
ff_hot   re-sized       574          0           333          0
=======  =============  ===========  ==========  ===========  =============

Column heads are IB1 / IB2 in uA. The re-sized cell removes every cycle at IB1 = 20 uA and IB2 = 40 uA but adds tt and ff_hot at the default IB1 and IB2 = 12.5 uA. During the cycle at tt, hp swings 0.37 V, the range of the first cut's DDCC pairs, at 4.5 MHz.

The fix belongs with the DDCC rebuild (degenerated input pairs, and a settle bench at the ends of both bias ranges), which must be checked at IB2 = 12.5 uA with this CCCII. If the rebuilt DDCC still cycles there, a flatter Rx law in CCCII2 (X stage further into strong inversion) is the lever on the CCCII side, at the cost of drain room at ss_cold.

Outcome
-------

With the rebuilt DDCC and the CCCII whose followers run at twice the current (CCCII phase lag and copy error at 10 MHz), the settle bench finds no limit cycle at any corner, bias end or ramp. The largest swing in the last microsecond is 0.0048 mV (ss_cold, IB1 = 160 uA, IB2 = 12.5 uA), and the largest Q at IB1 = 160 uA is 8.41 at ff_cold against 11.5 before (`signoff sim signoff/sasbiq.toml settle` and `qtune --at ib1=160e-6` at the five corners on commit 15db92d, schematic). The Rx law is still about IB^-0.7, so the flatter law remains open.

