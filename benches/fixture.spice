* sasbiq on the test board

.include "$ROOT/cells/sasbiq_bias.spice"
.include "$ROOT/cells/sasbiq_core.spice"
.include "$ROOT/cells/sasbiq.spice"
.include "$ROOT/benches/board.spice"

xdut vdd 0 vin vcm ib1 ib2 lp bp hp sasbiq
