# CCCII Rx with wire resistance

Rx at IB = 80 uA and tt is 422.74 Ohm on the RC extraction of the drawn CCCII and 419.32 Ohm on its schematic, +0.82 %, within the 1 % aim.

| netlist | Rx (Ohm) | command |
|---|---|---|
| schematic | 419.32 | `signoff sim runs/cccii_rc.toml cccii_rx --corner tt --samples 0 --schematic --out build/cccii_rc/schematic` |
| RC extraction | 422.74 | `signoff sim runs/cccii_rc.toml cccii_rx --corner tt --samples 0 --out build/cccii_rc/rc` |

Tree 7ad9848, written by `python3 runs/cccii_rc.py` after `make layout`. Both runs use runs/cccii_rx.sp, which finds the Y level that zeroes the X current, checks the operating point against a power-up transient and takes Rx from Y to the X current at 100 kHz, as the cccii bench does. The X source is held at the x pin, so the resistance from the X-stage sources through the met2 buses, the via2 runs and the met3 plate to the pin is in the figure. The core's met4 drop from the pin to vcm is not.
