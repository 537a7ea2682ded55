Bias pin during power-up
========================

The ib1 and ib2 inputs are low-voltage cascodes whose gate bias casn comes from the resistor string of the DDCC reference, so casn follows vdd up. Early in a supply ramp, casn is too low to turn on the input cascode. A pin source that already delivers its current then has nowhere to put it, and the pin node runs away. With the current sources of the first power bench, the transient stopped at 20 ns with a time step too small.

A small diode-connected NMOS (0.42/2 um) now sits across each input cascode. It carries the pin current until casn is up, and once the cascode conducts it runs more than 0.3 V below threshold, so the input device still takes the whole pin current. The copies to the CCCIIs read 1.002 to 1.003 of IB1 and IB2 at ss_cold, and the pins stay 1.0 to 1.15 V below vdd at IB1 = 160 uA and IB2 = 100 uA.

Figures: the power bench at tt before and after the change, and a scratch bench of the bias block fed from PMOS mirrors at ss_cold, on the schematic.
