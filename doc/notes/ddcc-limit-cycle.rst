Limit cycle after a fast power-up
=================================

With 35 uA tails (I_T Rs of 0.22 V at tt), the filter came up from the 1 us supply ramp at ff_hot, IB1 = 160 uA and IB2 = 12.5 uA in a limit cycle of 0.39 Vpp on bp at 13.6 MHz, which the burst and 3 us of quiet did not end. The 20 us ramp at the same bias settled, as did every other bias end and corner. During the cycle lp swung 0.54 Vpp, so pair A saw more than 0.27 V, past its range, and the stage output slewed from rail to rail while hp stayed near 0.4 Vpp. The lost damping keeps the cycle going.

The tails are now 45 uA (I_T Rs of 0.28 V at tt), with the PMOS fold sources widened to keep 60 uA of fold. The same case then settles to 0.06 uV, and the loop margins did not move (46.3 degrees least phase margin in the stab bench). This costs 0.065 mW at tt.

The margin is thin. In scratch runs of that one case, 45 uA tails with 10% more degeneration, and 50 uA tails, both still locked into the cycle. The settle row therefore rests on one sizing, and a wider range (larger I_T Rs at the same Gm) is the direction to take if it is lost again.

It was lost at IB1 = 160 uA and IB2 = 12.5 uA at ff_cold and ff_hot in the settle bench on commit 85a1a1d, where Q reaches 11.5 and 12.7. The note on DDCC overload recovery gives the cause and the fix, which gives pair B more current than pair A rather than widening both.

Figures: the settle bench, `signoff sim signoff/sasbiq.toml settle --corner ff_hot --samples 0`, before and after the change, and scratch transients of the 1 us ramp at ff_hot with the DDCC internals saved, on the schematic.
