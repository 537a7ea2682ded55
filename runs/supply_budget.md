# Supply current by branch

Written by `python3 runs/supply_budget.py tt ss_cold ff_hot`, which ran `signoff sim build/supply_budget/supply_budget.toml supply_budget --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 3 --out build/supply_budget/out` on the schematic of the tree bd1aab2, at the default biases. Each branch is a device with a terminal on vdd, read at the operating point, which agreed with the supply current of a transient after power-up within 1 %. The bias pins' currents come from the board's mirrors at vdd and are counted too.

## Blocks

| block | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|
| DDCC | 725.2 | 474.5 | 1055.5 |
| CCCII1 | 620.3 | 515.6 | 716.1 |
| CCCII2 | 325.2 | 261.1 | 386.9 |
| bias block | 10.0 | 8.1 | 12.4 |
| bias pins (IB1 + IB2, from the board) | 120.0 | 119.8 | 120.2 |
| supply, from the transient | 1800.8 | 1379.2 | 2291.0 |

## Branches

| branch | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|
| DDCC XMB0 | 18.8 | 14.8 | 23.8 |
| DDCC XMB1 | 10.1 | 7.7 | 13.0 |
| DDCC XRPC | 5.4 | 3.7 | 7.3 |
| DDCC XMB5 | 5.5 | 4.1 | 7.0 |
| DDCC XRPZ | 5.3 | 3.7 | 7.2 |
| DDCC XMB9 | 5.4 | 4.0 | 6.9 |
| DDCC XMF1 | 151.1 | 111.8 | 196.9 |
| DDCC XMF2 | 150.2 | 111.3 | 195.3 |
| DDCC XMT | 53.1 | 38.6 | 70.1 |
| DDCC XM4 | 59.8 | 42.6 | 79.2 |
| DDCC XP1 | 59.0 | 30.5 | 87.2 |
| DDCC XPZP | 60.0 | 30.6 | 101.3 |
| DDCC XPZI | 30.3 | 15.3 | 52.0 |
| DDCC XP2 | 29.9 | 15.1 | 50.8 |
| DDCC XPZN | 81.4 | 40.7 | 157.5 |
| CCCII1 XM1 | 80.2 | 80.0 | 80.3 |
| CCCII1 XM2 | 57.2 | 52.0 | 61.0 |
| CCCII1 XM3 | 22.6 | 21.5 | 23.5 |
| CCCII1 XM4 | 5.4 | 5.1 | 5.7 |
| CCCII1 XM9 | 6.2 | 5.6 | 6.7 |
| CCCII1 XM10 | 111.1 | 95.5 | 122.3 |
| CCCII1 XM14 | 82.2 | 63.5 | 91.7 |
| CCCII1 XM16 | 84.5 | 64.2 | 103.5 |
| CCCII1 XM18 | 42.9 | 32.4 | 52.7 |
| CCCII1 XM30 | 42.4 | 32.1 | 52.1 |
| CCCII1 XM32 | 85.5 | 63.7 | 116.6 |
| CCCII2 XM1 | 40.1 | 40.0 | 40.2 |
| CCCII2 XM2 | 29.1 | 26.1 | 31.3 |
| CCCII2 XM3 | 11.8 | 11.2 | 12.4 |
| CCCII2 XM4 | 2.8 | 2.6 | 3.0 |
| CCCII2 XM9 | 3.4 | 3.0 | 3.7 |
| CCCII2 XM10 | 59.2 | 49.8 | 66.2 |
| CCCII2 XM14 | 37.3 | 26.9 | 43.7 |
| CCCII2 XM16 | 0.0 | 0.0 | 0.0 |
| CCCII2 XM17 | -0.0 | -0.0 | -0.0 |
| CCCII2 XM18 | 19.8 | 13.9 | 26.2 |
| CCCII2 XM23 | 48.3 | 35.2 | 60.8 |
| CCCII2 XM30 | 24.1 | 17.4 | 30.4 |
| CCCII2 XM32 | 49.2 | 34.9 | 68.8 |
| bias block XRR1 | 10.0 | 8.1 | 12.4 |
