DDCC Z copy error and lag
=========================

In the first folded DDCC the Z+ copy ran 2.3% high and the Z- copy 5.8% high at tt, with 3.1 and 6.3 degrees of lag at 10 MHz. The lag came from the sensing diodes, which were wide and 0.5 um long at less than 1 uA/um, so their gates with those of the copies put about 0.5 pF on the sensing node. The error came from the 0.5 um cascodes. A diode-side cascode runs with 0.27 V across it and a copy cascode with 0.8 V, and barrier lowering in the short device moved their gate-source voltages 20 mV apart. The sensing diodes then saw different drain voltages.

The sensing diodes and their copies are now 0.35 um (PMOS) and 0.25 um (NMOS) long at about twice the density, which halved the lag. The cascodes are 1 um long. Their gate biases come from a replica over a resistor drop of 0.12 V, which tracks the bias current rather than a triode device.

The ddcc bench now reads the Z+ gain at 1.005 to 1.013 with 1.3 to 2.3 degrees of lag, and the Z- gain at 1.013 to 1.032 with 2.3 to 3.9 degrees of lag, over the five corners at 10 MHz. Z- goes through two mirrors and stays the worse of the two.

Figures: the ddcc bench, `signoff sim signoff/sasbiq.toml ddcc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0`, and an AC sweep of the same bench in a scratch folder, all on the schematic.
