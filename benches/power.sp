sasbiq supply power after power-up
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 dc 0 pwl(0 0 1u {vdd})
vsig src mid dc 0
.include "$ROOT/benches/fixture.spice"
.tran 5n 10u

.control
set num_threads=1
run
let supply = -i(vdd) * v(vdd)
meas tran power avg supply from=6u to=10u
let power_mw = power * 1e3
echo "power_mw = $&power_mw"
.endc
.end
