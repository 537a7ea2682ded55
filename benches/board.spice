* sasbiq test board: sources, bias pins and next-stage loads

* mid-rail and bias currents rise with vdd, so a deck that ramps vdd powers up the whole board
emid mid 0 vdd 0 0.5
rvcm mid vcm 50
rvin src vin 1k
gib1 vdd ib1 vdd 0 {ib1/vdd}
rib1 ib1 0 10meg
gib2 vdd ib2 vdd 0 {ib2/vdd}
rib2 ib2 0 10meg

* next-stage loads
cload_lp lp 0 0.5p
cload_bp bp 0 0.5p
cload_hp hp 0 0.25p
