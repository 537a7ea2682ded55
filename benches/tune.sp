sasbiq f0 tuning range, IB1 = 20 and 160 uA
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 {vdd}
vsig src mid dc 0 ac 1
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
alterparam ib1=20e-6
reset
op
ac dec 100 10k 1g
write tune_20.raw v(bp) v(vin)

alterparam ib1=160e-6
reset
op
ac dec 100 10k 1g
write tune_160.raw v(bp) v(vin)
.endc
.end
