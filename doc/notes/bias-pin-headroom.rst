Bias pins too close to vdd for a real source
============================================

With the board feeding ib1 and ib2 from PMOS mirrors at vdd, the stacked-diode inputs of the bias block leave the mirrors little room at IB1 = 160 uA and IB2 = 100 uA.

=========  ===============  ===============
corner     ib1_headroom_mv  ib2_headroom_mv
=========  ===============  ===============
tt         274              381
ss_cold    141              208
ff_hot     424              548
=========  ===============  ===============

At ss_cold the ib1 mirror runs near the edge of saturation. A DC sweep of the same mirror alone gives about 140 uA at that headroom instead of 160 uA, so the filter is tuned lower than the bench asks. Even at the default biases f0 at ss_cold falls from 7.02 MHz with an ideal current source to 6.98 MHz with the mirror, below the 7 MHz limit.

Not fixed here. The low-voltage cascode inputs of the revised bias block keep each pin at least 0.3 V below vdd (Architecture, Blocks and ports).

Figures: `signoff sim signoff/sasbiq.toml power --corner tt` and `--corner ss_cold,ff_hot -j 2`, and the bandwidth bench at ss_cold before and after the mirrors, schematic.

Outcome
-------

The bias block's inputs are now low-voltage cascodes whose cascode gate comes from the DDCC's resistor reference, with a small start-up diode per pin (note on the bias pin start-up). At IB1 = 160 uA and IB2 = 100 uA the pins sit 1016 and 1052 mV below vdd at ss_cold and 1150 and 1192 mV at tt, and the own rows ib1_headroom and ib2_headroom (at least 300 mV) hold at every corner (whole `signoff run signoff/sasbiq.toml` on commit c47b65d, schematic). f0 at ss_cold is back inside the window at 7.71 MHz.
