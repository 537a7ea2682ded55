Conveyor phase lag and the power-up limit cycle
===============================================

The first whole-filter run put every block together as first cut at tt. The AC bench gave Q = 1.75 against a design value of 1, Q = 16 at ff_hot, and the Q sweep was unstable at IB2 = 12.5 uA. After power-up the filter fell into a limit cycle with bp swinging 860 mV peak to peak and the supply at 2.8 mA (schematic, `signoff sim signoff/sasbiq.toml power --corner tt`, which read 5.2 mW).

The cause was phase lag inside the two-integrator loop. A current probe in each conveyor port showed, at 10 MHz and tt, -6.9 degrees in the Y-to-X transconductance of CCCII1, -14.6 degrees through CCCII2 and its Z- path, and -4.9 degrees in the DDCC's X voltage. Every degree of lag at f0 takes damping out of the loop, and with about 0.4 rad in all the design Q of 1 read 1.75. The CCCIIs had very wide, low-density X stages and mirrors, and quarter-scale Z- mirrors.

The DDCC load mirror was made smaller and its Z-mirror cascodes got their own bias, and the CCCII was rebuilt with denser X stages and mirrors, body-tied PMOS followers and full-scale Z- mirrors. The CCCII transconductance lag fell to about 2.5 degrees at tt and the filter now settles after power-up at every corner. Rx2 as the filter sees it rose to about 734 Ohm at 40 uA, so R2 was raised to 737 Ohm to keep Q near 1. The Z paths still lag 2.8 to 5.8 degrees at tt, which leaves Q at 1.3 to 1.6 at the cold corners and lifts HP at 5 f0 by about 2 dB.
