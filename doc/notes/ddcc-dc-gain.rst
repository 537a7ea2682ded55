DDCC DC loop gain at ff_hot
===========================

The DDCC loop has a low DC gain, about 20 at ff_hot, so the Y-to-X gain at 10 MHz is 0.944 there against 0.972 to 0.980 at the other corners. The gain also falls 1% early as the X followers leave their idle current, so the ddcc bench reads an input range of only 14 mV at ff_hot and 44 to 83 mV elsewhere.

The cause is the stage output. The diamond follower puts it at the X level plus the difference between an NMOS and a PMOS gate-source voltage, which is 0.3 V at ff_hot, where the PMOS threshold is lowest. The PMOS sources and PMOS cascodes of the fold then share only 0.66 V and both run near the edge of saturation. Wider PMOS sources and cascodes raised the gain at ff_hot only to 0.960 and cost 5% of loop bandwidth, so they were not kept.

This is not fixed. The filter figures take the Y-to-X gain as it is, and the model must carry it from the ddcc bench.

The second-round DDCC, with twice the X-follower current, reads 0.961 at ff_hot and 0.972 to 0.991 at the other corners. Degenerating the NMOS mirror raised ff_hot to 0.974, but that sizing costs loop margin and is not kept (see the note on DDCC fold and mirror offset).

Figures: the ddcc bench, `signoff sim signoff/sasbiq.toml ddcc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` on each cell, and operating points of the DDCC at ff_hot in a scratch folder, on the schematic.
