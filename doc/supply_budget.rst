Supply budget
=============

The filter draws 1.82 mA from vdd at tt and the default biases, 3.28 mW against the 3.3 mW of the power row. The table splits that current by block and by branch. Every figure comes from `python3 runs/supply_budget.py tt ss_cold ff_hot` on commit c47b65d (schematic), which reads each device with a terminal on vdd at the operating point and checks the sum against a transient after power-up. runs/supply_budget.md lists every device.

===============  ==========================================================  ========  ========
block            branch                                                      tt (uA)   sum (uA)
===============  ==========================================================  ========  ========
DDCC             bias pin and five replica or reference branches             69.5      745.3
                 folded stage sources XMF1, XMF2 (both pairs and the fold)   302.3
                 class-AB input followers XMT, XM4                           112.9
                 X current sensing XP1 and its Z+ copy XPZP                  118.9
                 Z- turn-round XPZI, XP2 and Z- output XPZN (4/3 scale)      141.7
CCCII1 (80 uA)   bias pin XM1 (IB)                                           80.2      620.3
                 follower source XM2 and the cascode and sink copies         91.4
                 follower NMOS XM10                                          111.1
                 top mirror diode XM14 and Z+ copy XM16                      166.7
                 Z- turn-round XM18, XM30 and Z- output XM32                 170.8
CCCII2 (40 uA)   the same branches at half current                           277.0     325.2
                 unused Z+ sink XM23, which returns to vdd                   48.3
bias block       DDCC reference string XRR1                                  10.0      10.0
bias pins        IB1 and IB2, from the board's mirrors at vdd                120.0     120.0
total                                                                                  1800.8
===============  ==========================================================  ========  ========

The bias block's currents into ground (the ib1 and ib2 inputs, their copies and the DDCC's 20 uA) come from vdd through the pins, the CCCIIs' bias pins and the DDCC's bias pin, so they are counted in those rows. The same split gives 1379.2 uA at ss_cold and 2291.0 uA at ff_hot, where the power row does not apply.

The rebuilt blocks spend more than the first cut (1.65 mA), mainly on speed. The DDCC's X followers and the CCCIIs' followers run at twice their first current because their lag at f0 set the largest Q and the overload recovery (notes on DDCC overload recovery and on CCCII phase lag and copy error), and the DDCC's Z- output carries an extra third for the return balance (note on the return residue at vcm). The bias copies were scaled down where accuracy allowed: the 1:1 copy of IB1 into the DDCC is gone, the DDCC's own bias is one 10 uA reference copied at 2:1, its NMOS reference runs at 10 uA and its four cascode replicas at 5 uA each, half of their first sizing. 59 uW are left under the limit, so any later current goes against a cut elsewhere. The unused Z+ of CCCII2 is the first candidate, since it burns 48 uA for nothing in a cell that is drawn once for both conveyors.
