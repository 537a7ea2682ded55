CCCII idle current and body effect
==================================

The first CCCII sized its input followers at the same current density as the X stage. The X-stage sources sit at X (mid-rail) while the followers' sources sit near a rail, so body effect took 0.15 to 0.2 V out of the translinear loop that the followers did not lose. The X-stage idle current fell to 12 uA instead of 80 uA.

Denser followers restored tt, but then Rx at ss_cold came out 2.6 times its tt value, because the two halves of the loop ran at different inversion levels and their gate-source voltages moved differently with temperature. We now use the length dependence of the lvt threshold as an offset that hardly moves with temperature: the follower NMOS is at L = 0.15 um against 0.5 um in the X stage, and the follower PMOS at 0.5 um against 0.35 um. The cold-to-tt spread of Rx dropped to about 1.4, which is still a miss (rx_ohm 550 Ohm at ss_cold against 390 Ohm at tt in the cccii bench of the first cut).

The rebuilt CCCII keeps the same spread: rx_ohm 447 Ohm at tt and 637 Ohm at ss_cold at IB = 80 uA (cccii bench in the whole `signoff run signoff/sasbiq.toml` on commit fb9b0a6, schematic).

Figures of the first two paragraphs: the cccii block bench run through `signoff sim signoff/sasbiq.toml cccii` at tt and ss_cold on the schematic of each CCCII version.
