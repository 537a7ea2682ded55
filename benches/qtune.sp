sasbiq Q tuning, IB2 = 12.5 to 100 uA
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 {vdd}
vsig src mid dc 0 ac 1
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
foreach microamps 12.5 25 40 70 100
  alterparam ib2 = {$microamps*1e-6}
  reset
  op
  ac dec 100 10k 1g
  write qtune_{$microamps}.raw v(bp) v(vin)
end
.endc
.end
