* sasbiq test board: sources, bias pins and next-stage loads

* mid-rail, input and bias sources
vmid mid 0 {vdd/2}
rvcm mid vcm 50
rvin src vin 1k
iib1 vdd ib1 {ib1}
rib1 ib1 0 10meg
iib2 vdd ib2 {ib2}
rib2 ib2 0 10meg

* next-stage loads
cload_lp lp 0 0.5p
cload_bp bp 0 0.5p
cload_hp hp 0 0.25p
