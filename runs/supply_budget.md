# Supply current by branch

Written by `python3 runs/supply_budget.py tt ss_cold ff_hot`, which ran `signoff sim build/supply_budget/supply_budget.toml supply_budget --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 3 --out build/supply_budget/out` on the schematic of the tree e689e91, at the default biases. Each branch is a device with a terminal on vdd, read at the operating point, which agreed with the supply current of a transient after power-up within 1 %. The bias pins' currents come from the board's mirrors at vdd and are counted too.

## Blocks

| block | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|
| DDCC | 710.9 | 465.1 | 1011.9 |
| CCCII1 | 611.3 | 522.0 | 695.1 |
| CCCII2 | 327.9 | 273.8 | 379.1 |
| bias block | 10.0 | 8.1 | 12.4 |
| bias pins (IB1 + IB2, from the board) | 120.0 | 119.8 | 120.2 |
| supply, from the transient | 1780.2 | 1388.9 | 2218.7 |

## Branches

| branch | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|
| DDCC XMB0 | 18.8 | 14.8 | 23.8 |
| DDCC XMB1 | 10.1 | 7.7 | 13.0 |
| DDCC XRPC | 5.4 | 3.7 | 7.3 |
| DDCC XMB5 | 5.4 | 4.1 | 7.0 |
| DDCC XMB11 | 5.7 | 3.9 | 7.7 |
| DDCC XMB9 | 5.4 | 4.0 | 6.9 |
| DDCC XMF1 | 150.0 | 110.8 | 195.6 |
| DDCC XMF2 | 148.8 | 110.1 | 193.5 |
| DDCC XMT | 52.9 | 38.5 | 69.5 |
| DDCC XM4 | 59.9 | 42.6 | 79.6 |
| DDCC XP1 | 58.3 | 29.6 | 95.3 |
| DDCC XPZP | 57.1 | 28.9 | 93.0 |
| DDCC XPZI | 29.3 | 14.6 | 48.5 |
| DDCC XP2 | 28.4 | 14.3 | 46.6 |
| DDCC XPZN | 75.2 | 37.5 | 124.5 |
| CCCII1 XM1 | 80.2 | 80.0 | 80.3 |
| CCCII1 XM2 | 37.6 | 33.8 | 40.4 |
| CCCII1 XM3 | 22.9 | 21.7 | 23.9 |
| CCCII1 XM4 | 5.5 | 5.2 | 5.8 |
| CCCII1 XM34 | 6.2 | 5.3 | 6.9 |
| CCCII1 XM10 | 114.5 | 94.6 | 129.0 |
| CCCII1 XM14 | 85.6 | 71.8 | 90.0 |
| CCCII1 XM16 | 86.5 | 70.8 | 102.4 |
| CCCII1 XM18 | 43.6 | 35.5 | 51.8 |
| CCCII1 XM30 | 43.5 | 35.4 | 51.7 |
| CCCII1 XM32 | 85.2 | 67.9 | 112.8 |
| CCCII2 XM1 | 40.1 | 40.0 | 40.2 |
| CCCII2 XM2 | 19.1 | 17.0 | 20.8 |
| CCCII2 XM3 | 12.0 | 11.2 | 12.7 |
| CCCII2 XM4 | 2.9 | 2.7 | 3.1 |
| CCCII2 XM34 | 3.4 | 2.9 | 3.9 |
| CCCII2 XM10 | 61.4 | 49.8 | 70.4 |
| CCCII2 XM14 | 45.3 | 36.8 | 48.2 |
| CCCII2 XM16 | 0.0 | 0.0 | 0.0 |
| CCCII2 XM17 | -0.0 | -0.0 | -0.0 |
| CCCII2 XM18 | 23.8 | 18.6 | 28.9 |
| CCCII2 XM23 | 48.0 | 38.6 | 57.7 |
| CCCII2 XM30 | 23.9 | 19.1 | 28.8 |
| CCCII2 XM32 | 47.9 | 37.2 | 64.6 |
| bias block XRR1 | 10.0 | 8.1 | 12.4 |
