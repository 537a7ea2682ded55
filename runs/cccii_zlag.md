# CCCII Y to Z- transfer against IB

Tree 4f34533, written by `python3 runs/cccii_zlag.py tt ff_hot` after `make layout`. The deck runs/cccii_zlag.sp drives Y from an ideal source at the level that zeroes the X current and holds X, Z+ and Z- at vcm. Phases are of the X current (gx) and of the Z- current (zn) against Y, the 50 MHz gain is of Z- against its 5 MHz value. extracted is the drawn cell with capacitance only.

- schematic: `signoff sim runs/cccii_zlag.toml cccii_zlag --corner tt,ff_hot --samples 0 --schematic --out build/cccii_zlag/schematic`
- extracted: `signoff sim runs/cccii_zlag.toml cccii_zlag --corner tt,ff_hot --samples 0 --out build/cccii_zlag/extracted`

| corner | netlist | IB (uA) | Rx (Ohm) | gx at 10 MHz (deg) | Y to Z- at 10 MHz (deg) | Y to Z- gain at 50 MHz | Y to Z- at 50 MHz (deg) |
|---|---|---|---|---|---|---|---|
| tt | schematic | 12.5 | 1621.1 | -2.74 | -13.56 | 0.795 | -60.6 |
| tt | schematic | 20 | 1142.0 | -1.89 | -9.56 | 0.882 | -44.9 |
| tt | schematic | 40 | 686.4 | -1.12 | -5.84 | 0.953 | -28.5 |
| tt | schematic | 80 | 420.2 | -0.71 | -3.71 | 0.982 | -18.4 |
| tt | schematic | 100 | 361.5 | -0.62 | -3.25 | 0.986 | -16.1 |
| tt | schematic | 160 | 269.0 | -0.49 | -2.52 | 0.992 | -12.6 |
| tt | extracted | 12.5 | 1627.2 | -5.24 | -18.25 | 0.685 | -76.7 |
| tt | extracted | 20 | 1144.0 | -3.63 | -12.80 | 0.805 | -57.7 |
| tt | extracted | 40 | 686.8 | -2.12 | -7.69 | 0.918 | -37.0 |
| tt | extracted | 80 | 420.2 | -1.27 | -4.78 | 0.968 | -23.7 |
| tt | extracted | 100 | 361.5 | -1.10 | -4.15 | 0.977 | -20.6 |
| tt | extracted | 160 | 269.1 | -0.82 | -3.17 | 0.987 | -15.8 |
| ff_hot | schematic | 12.5 | 1606.3 | -2.68 | -14.46 | 0.768 | -64.1 |
| ff_hot | schematic | 20 | 1135.0 | -1.88 | -10.49 | 0.859 | -48.9 |
| ff_hot | schematic | 40 | 688.6 | -1.13 | -6.72 | 0.938 | -32.7 |
| ff_hot | schematic | 80 | 427.5 | -0.71 | -4.52 | 0.972 | -22.4 |
| ff_hot | schematic | 100 | 369.4 | -0.63 | -4.04 | 0.978 | -20.0 |
| ff_hot | schematic | 160 | 276.5 | -0.50 | -3.27 | 0.986 | -16.2 |
| ff_hot | extracted | 12.5 | 1621.9 | -5.20 | -19.26 | 0.653 | -80.0 |
| ff_hot | extracted | 20 | 1143.2 | -3.64 | -13.87 | 0.775 | -62.1 |
| ff_hot | extracted | 40 | 692.3 | -2.14 | -8.72 | 0.897 | -41.8 |
| ff_hot | extracted | 80 | 429.1 | -1.30 | -5.73 | 0.955 | -28.2 |
| ff_hot | extracted | 100 | 370.7 | -1.12 | -5.07 | 0.966 | -25.1 |
| ff_hot | extracted | 160 | 277.2 | -0.85 | -4.01 | 0.979 | -20.0 |
