sasbiq ac response at the default biases
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 {vdd}
vsig src mid dc 0 ac 1
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
op
ac dec 100 10k 1g
write ac.raw v(lp) v(bp) v(hp) v(vcm) v(vin)
.endc
.end
