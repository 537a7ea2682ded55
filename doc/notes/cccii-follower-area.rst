CCCII follower area
===================

XM10 of CCCII1 (4/0.18, a threshold sigma of 6.4 mV) gave 2.16 % of f0 in the mismatch split, more than half of the f0 variance. Its threshold sits in series in the translinear loop, so any shift moves the X-stage current and with it Rx1.

A larger XM10 at the same current does not fit the loop. At 80/0.25, with XM11 narrowed to 17.9/0.5 to bring Rx at 80 uA and tt back to 415 Ohm, the offset moved 22 to 31 mV between 40 and 80 uA (against 10 mV) and Rx at 80 uA spread from 384 Ohm (ff_hot) to 510 Ohm (ss_cold). A long XM10 at the first sizing's density (20/0.9) cut the supply current at 80 uA from 453 to 281 uA and raised Rx at ss_cold to 1.39 times its tt value. The short, dense XM10 is what makes the loop current rise with temperature and hold Rx over the corners (CCCII loop sizing for a steady offset and Rx), and its area only grows with its current.

The committed cell therefore doubles XM10 (8/0.18) together with its current, which takes its share of f0 from 2.16 to 1.52 %. The remaining sources are in the mismatch split and in CCCII phase lag and copy error at 10 MHz.

Figures: a scratch copy of the cccii bench with the sign-off models and start-up file, at all five corners, schematic. The split is `python3 runs/mismatch_split.py` before and after commit 15db92d.
