sasbiq band-pass output noise
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 {vdd}
vsig src mid dc 0 ac 1
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
op
noise v(bp) vsig dec 40 1k 100meg 1
setplot noise1
write noise.raw all
.endc
.end
