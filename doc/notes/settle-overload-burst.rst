Settle burst at high Q and cold
===============================

The settle bench bursts 200 mVpp at f0 into the filter at every bias end, and the reader now refuses a record whose bp swing in the burst is under half of what the ac gain at f0 predicts (review S4). Above Q = 1 that burst is an overload by design, because the DDCC's input range at f0 is about 200 mVpp/Q. At IB1 = 160 uA and IB2 = 12.5 uA, where Q is highest, x must swing Q times the input, and the DDCC's sourced X current clamps. The clamp is lowest at -40 C, where the 0.7 um sensing PMOS that keeps the DDCC saturated at ff_hot needs the most Vsg (about 50 uA at ss_cold, 74 uA with the first release's mirror).

At the five locked corners the second release keeps the burst above half of the prediction: the least ratio is 0.586 at ss_cold (whole run on the tree 2febc13), because the new CCCII's flatter Rx law lowers Q at IB2 = 12.5 uA. The first release's extracted core would have been refused at tt (0.454, with C1 and C2 of four and sixteen units). With the passives reversed at the slow corner (ss, 1.71 V, -40 C, res and cap low, one of the crossing corners of runs/crossings.md) the ratio is 0.405 and the reader refuses the record, although bp rests within microvolts of its operating point after the burst.

A wider mirror in the DDCC raised the clamp at ss_cold only to 55 and 59 uA (1.25 and 1.5 times the width), and wider followers did nothing (note on the DDCC sensing headroom). More room for the sensing PMOS at -40 C needs another output stage, which this release does not plan, so the crossing case is listed in signoff/pending.
