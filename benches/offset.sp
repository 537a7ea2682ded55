sasbiq low-pass and qn offsets against vcm
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 dc 0 pwl(0 0 1u {vdd})
vsig src mid dc 0
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
save v(lp) v(vcm) v(xdut.xcore.qn)
set failed = 0
tran 5n 10u
if time[length(time) - 1] < 9.99e-6
  echo "offset: transient stopped early"
  set failed = 1
end

* qn sits inside the core, between CCCII2's Z- output and R2
let lp_error = v(lp) - v(vcm)
let qn_error = v(xdut.xcore.qn) - v(vcm)
let level = -1e30
let qn_level = -1e30
meas tran level avg lp_error from=6u to=10u
meas tran qn_level avg qn_error from=6u to=10u
if level = -1e30
  set failed = 1
end
if qn_level = -1e30
  set failed = 1
end

if $failed = 0
  let lp_offset_mv = level * 1e3
  let qn_offset_mv = qn_level * 1e3
  echo "lp_offset_mv = $&lp_offset_mv"
  echo "qn_offset_mv = $&qn_offset_mv"
end
.endc
.end
