sasbiq low-pass offset against vcm
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 dc 0 pwl(0 0 1u {vdd})
vsig src mid dc 0
.include "$ROOT/benches/fixture.spice"
.tran 5n 10u

.control
set num_threads=1
run
let offset = v(lp) - v(vcm)
meas tran level avg offset from=6u to=10u
let lp_offset_mv = level * 1e3
echo "lp_offset_mv = $&lp_offset_mv"
.endc
.end
