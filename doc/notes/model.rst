Filter model against the transistors
====================================

sasbiq/model.py builds the filter from block figures taken at one corner. The
small-signal filter is solved at each frequency with the conveyors' gains and
their phase at 10 MHz (taken as a delay), the node capacitance and conductance
that add to C1, C2 and R2, and the test board's loads. f0 and Q are then read
from the band-pass response exactly as the benches read them (phase zero and
-3 dB width), so the model and the transistors share one definition. The
source paper's equations (f0 from C1 C2 R1 Rx1, Q from Rx2/R2, Rx = 1/sqrt(k
IB)) are printed beside them.

The model bench (`signoff sim signoff/sasbiq.toml model`) runs the model's own
block benches on the sign-off netlist of its corner, builds the model and runs
the qtune deck on the same netlist. model.f0_error_pct is the worst f0 error
at IB2 = 12.5, 40 and 100 uA. Below are the problems met while building it.

CCCII Rx read 13 % high
-----------------------

The first parameter runs put the model's f0 10 % below the filter at tt. The
CCCII block bench returned both X and Z+ into vcm, which has 50 Ohm of source
resistance. X and Z- cancel there, but Z+ does not, so vcm moved by about 12 %
of Y and the bench read Rx as 424 Ohm at 80 uA where the filter's CCCII1 gives
377 Ohm (probed with 0 V sources in a copy of the schematic core at tt). In the
filter Z+ drives lp, and vcm stays quiet (vcm_db near -47 dB).

The model's CCCII bench now holds vcm with an ideal source, and the cccii bench
returns Z+ to mid. rx_ohm of the cccii bench is now 369 Ohm at tt, 659 Ohm at
40 uA and 209 Ohm at 160 uA (`signoff sim signoff/sasbiq.toml cccii --corner
tt`, schematic CCCII). The Rx law is therefore steeper than the figure of about
IB^-0.72 given earlier: between 20 and 160 uA it goes as IB^-0.78 (ff_hot) to
IB^-0.86 (ss_cold), IB^-0.82 at tt, from the model records.

CCCII2 does not sit at its own zero
-----------------------------------

bp settles at the Y level where CCCII1 carries no X current. CCCII2 sits on
the same node but at another bias, and its own zero lies 16 mV higher at IB2 =
12.5 uA and 2 mV lower at 100 uA (tt, IB1 = 80 uA). It therefore carries a DC
X current (its Z- puts about 10 uA into qn at the default biases), and its Rx
moves with it. The model's CCCII bench takes every current at Y shifts of -30,
0 and +30 mV from its own zero, and the model reads CCCII2 at the shift that
the two zero levels give. Q at the default biases moved from 0.967 to 1.006
against 1.016 for the filter (tt, extracted core).

Runs outside signoff differ
---------------------------

signoff runs ngspice with its own init file, which sets the HSPICE
compatibility mode among other things. A bare `ngspice -b` of the same deck
gave Rx = 438.7 Ohm where the model bench gave 424.4 Ohm (before the fix
above). The model's decks are only run through signoff, and probe decks made
while debugging used SPICE_USERINIT_DIR pointing at signoff's init folder.

What the model leaves out
-------------------------

On the schematic the model is within 0.3 % of the filter on f0 and within 5 %
on Q at the three IB2 points at tt (`signoff sim ... model --corner tt
--schematic`), and 0.27 to 2.15 % over the five corners, ff_hot the largest.
On the extracted core it reads 1.0 to 1.9 % low on f0 over the five corners,
and up to 24 % low on Q at IB2 = 12.5 uA, where Q is highest. The CCCII block
bench simulates the schematic CCCII, because the cccii bench reads named
devices, so the drawn CCCII's extra Z- lag and node capacitance are missing
from the model. The core's extracted capacitance on bp, lp, qn, x and hp is
added, but only that to the core's own nets. Capacitance to a block's inner
nets is left out, because the DDCC bench simulates its own extraction and the
CCCII's follower sources track Y.

The model's noise is 229 uVrms at tt against 238 uVrms from .noise on the
extracted core. The DDCC with its bias gives 221 uVrms of it.

Planted fault
-------------

tests/faults/ib1_copy_half.patch draws the bias block's IB1 copy into CCCII1
at half width. At tt the filter's f0 falls from 9.46 to 7.10 MHz, 25 % and so
more than the 16 % of a quarter-root law, because Rx goes as about IB^-0.82.
The model takes the design's 1:1 copy and stays at 9.33 MHz, so
model.f0_error_pct reads 31.7 % (`signoff sim` of the model bench at tt on a
patched copy).
