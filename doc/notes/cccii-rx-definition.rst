CCCII Rx as the filter sees it
==============================

The X-port resistance of the CCCII, 1/(gm + gmb) of the X stage, read 411 Ohm in the first block bench, while the current that the filter gets from Y to X was only 1/(660 Ohm) of the Y voltage. Body effect in the followers and the X stage lets V_X follow V_Y with a gain of about 0.57 (the cccii bench prints it as alpha), so the textbook Rx = 1/(gm_n + gm_p) does not hold for this cell.

The filter only ever uses the conveyor with X held at vcm, so the cccii bench now measures rx_ohm as v_Y over i_X with X held, and the X stage was widened and biased to about 100 uA idle to bring that figure to 390 Ohm at IB = 80 uA. The model must take rx_ohm, not the port resistance.

Figures: the cccii block bench run through `signoff sim signoff/sasbiq.toml cccii --corner tt` on the schematic of each CCCII version.
