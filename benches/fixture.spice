* sasbiq bench fixture: source impedances, bias pins and next-stage loads

.include "$ROOT/cells/sasbiq_core.spice"
.include "$ROOT/cells/sasbiq.spice"

* mid-rail, input and bias sources
vmid mid 0 {vdd/2}
rvcm mid vcm 50
rvin src vin 1k
iib1 vdd ib1 {ib1}
rib1 ib1 0 10meg
iib2 vdd ib2 {ib2}
rib2 ib2 0 10meg

xdut vdd 0 vin vcm ib1 ib2 lp bp hp sasbiq

* next-stage loads
cload_lp lp 0 0.5p
cload_bp bp 0 0.5p
cload_hp hp 0 0.25p
