Supply budget
=============

The filter draws 1.78 mA from vdd at tt and the default biases, 3.20 mW against the 3.3 mW of the power row. The table splits that current by block and by branch. Every figure comes from `python3 runs/supply_budget.py tt ss_cold ff_hot` on the tree e689e91 (schematic), which reads each device with a terminal on vdd at the operating point and checks the sum against a transient after power-up. runs/supply_budget.md lists every device.

===============  ==========================================================  ========  ========
block            branch                                                      tt (uA)   sum (uA)
===============  ==========================================================  ========  ========
DDCC             bias pin and five replica or reference branches             50.8      710.9
                 folded stage sources XMF1, XMF2 (both pairs and the fold)   298.8
                 class-AB input followers XMT, XM4                           112.8
                 X current sensing XP1 and its Z+ copy XPZP                  115.4
                 Z- turn-round XPZI, XP2 and Z- output XPZN (4/3 scale)      132.9
CCCII1 (80 uA)   bias pin XM1 (IB)                                           80.2      611.3
                 follower source XM2, sink copy XM3, cascode replicas        72.2
                 (XM4, XM34)
                 follower NMOS XM10                                          114.5
                 top mirror diode XM14 and Z+ copy XM16                      172.1
                 Z- turn-round XM18, XM30 and Z- output XM32                 172.3
CCCII2 (40 uA)   the same branches at half current                           279.9     327.9
                 unused Z+ sink XM23, which returns to vdd                   48.0
bias block       DDCC reference string XRR1                                  10.0      10.0
bias pins        IB1 and IB2, from the board's mirrors at vdd                120.0     120.0
total                                                                                  1780.2
===============  ==========================================================  ========  ========

The bias block's currents into ground (the ib1 and ib2 inputs, their copies and the DDCC's 20 uA) come from vdd through the pins, the CCCIIs' bias pins and the DDCC's bias pin, so they are counted in those rows. The same split gives 1388.9 uA at ss_cold and 2218.7 uA at ff_hot, where the power row does not apply. The power bench, which averages the supply of a transient after power-up on the extracted core, reads 3.206 mW at tt (whole signoff run on the tree 2febc13).

The second release moved little current. The CCCII's X stage now runs both halves at equal gm/I, which lowers the sum of their gm/I, and its followers carry IB/2 and 5/4 IB, so the follower source XM2 carries less and the follower NMOS a little more than before. The cascode gates of both conveyors now come from replica stacks on the same low-current branches as before (IB/16 in each CCCII, 5 uA in the DDCC), and the DDCC's pcz, ncz and ncas replicas took the place of three resistor drops. The DDCC's sensing copies run at a lower current at ss_cold than before, because the 0.7 um sensing mirror needs more Vsg there. About 95 uW are left under the limit. The unused Z+ of CCCII2 is still the first candidate for a cut, since it burns 48 uA for nothing in a cell that is drawn once for both conveyors.
