sasbiq supply power and bias pin headroom after power-up
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 dc 0 pwl(0 0 1u {vdd})
vsig src mid dc 0
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
save v(vdd) vdd#branch v(ib1) v(ib2)
set failed = 0

* power at the set biases
tran 5n 10u
if time[length(time) - 1] < 9.99e-6
  echo "power: transient stopped early"
  set failed = 1
end
let supply = -i(vdd) * v(vdd)
let power = -1e30
meas tran power avg supply from=6u to=10u
if power = -1e30
  set failed = 1
end
let power_mw = power * 1e3
set power_mw = "$&power_mw"

* Pin headroom at the top of both ranges, where a source at vdd has least room.
alterparam ib1 = 160e-6
alterparam ib2 = 100e-6
reset
tran 5n 10u
if time[length(time) - 1] < 9.99e-6
  echo "power: headroom transient stopped early"
  set failed = 1
end
let room1 = v(vdd) - v(ib1)
let room2 = v(vdd) - v(ib2)
let pin1 = -1e30
let pin2 = -1e30
meas tran pin1 avg room1 from=6u to=10u
meas tran pin2 avg room2 from=6u to=10u
if pin1 = -1e30
  set failed = 1
end
if pin2 = -1e30
  set failed = 1
end
let ib1_headroom_mv = pin1 * 1e3
let ib2_headroom_mv = pin2 * 1e3

if $failed = 0
  echo "power_mw = $power_mw"
  echo "ib1_headroom_mv = $&ib1_headroom_mv"
  echo "ib2_headroom_mv = $&ib2_headroom_mv"
end
.endc
.end
