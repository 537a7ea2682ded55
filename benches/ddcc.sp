sasbiq DDCC block bench
.param ib1=80e-6 ib2=40e-6 sweep=0

* Y drive. The sweep run moves Y1 and Y2 apart by up to 0.6 V with their mean at vcm.
vy1 y1 y1s dc 0 ac 1
vs1 y1s vcm dc 0 pwl(0 0 4u 0 4.01u {-0.3*sweep} 34u {0.3*sweep})
vs2 y2 vcm dc 0 pwl(0 0 4u 0 4.01u {0.3*sweep} 34u {-0.3*sweep})
vy3 y3 vcm dc 0

.include "$ROOT/benches/ddcc_fixture.spice"

.control
set num_threads=1
set failed = 0

* power-up, then idle current and offset
save i(vddd) v(x) v(y1) v(y2) v(y3)
tran 2n 6u
meas tran idd avg i(vddd) from=5u to=6u
meas tran vxend avg v(x) from=5.5u to=6u
meas tran vyend avg v(y1) from=5.5u to=6u
let idd_tran = -idd
let offset_tran = vxend - vyend
set idd_tran = "$&idd_tran"
set offset_tran = "$&offset_tran"
if idd_tran < 1e-6
  echo "DDCC draws no current after power-up"
  set failed = 1
end

* headroom of the signal devices at the end of the power-up
* Extraction renumbers the devices, so we take their names from the
* simulator's own flat listing. Three kinds are left out: a device with its
* gate on its drain (a diode, saturated by construction) or on its source (a
* dummy, which carries nothing), told by Vgs = Vds or Vgs = 0 within 1 mV of
* series-resistance drop, and the triode replicas of the cascode bias cells,
* which carry DC only and sit in triode by design. They and the diodes above
* them are the only devices on the nets named tr*.
listing r > ddcc_listing.txt
set devices = ( `grep -v 'xd[.]tr' ddcc_listing.txt | grep -o 'm[.]xd[.][^ ]*'` )
let spare = 1
let counted = 0
set worst = none
foreach device $devices
  let vds = @{$device}[vds]
  let vgs = @{$device}[vgs]
  let margin = abs(vds) - abs(@{$device}[vdsat])
  if abs(vgs) > 1e-3
    if abs(vgs - vds) > 1e-3
      let counted = counted + 1
      if margin < spare
        let spare = margin
        set worst = $device
      end
    end
  end
end
if counted < 20
  echo "too few DDCC devices found for the headroom"
  set failed = 1
end
let spare_mv = 1000 * spare
set spare_mv = "$&spare_mv"
echo "least headroom in $worst"

* a failed op becomes a transient one, so it must agree with the power-up
op
let idd_op = -i(vddd)
let drift = abs(idd_op - $idd_tran) / $idd_tran
if drift > 0.01
  echo "operating point disagrees with the power-up transient"
  set failed = 1
end

* Y1 to X and the Z copies at 10 MHz
save all
ac lin 1 10meg 10meg
let gain_yx = v(x) / v(y1)
let gain_zp = i(vzp) / i(vix)
let gain_zn = -i(vzn) / i(vix)
let figure = mag(gain_yx)
set y_to_x_gain = "$&figure"
let figure = 180 / pi * ph(gain_yx)
set y_to_x_phase_deg = "$&figure"
let figure = mag(gain_zp)
set z_plus_gain = "$&figure"
let figure = 180 / pi * ph(gain_zp)
set z_plus_phase_deg = "$&figure"
let figure = mag(gain_zn)
set z_minus_gain = "$&figure"
let figure = 180 / pi * ph(gain_zn)
set z_minus_phase_deg = "$&figure"

* input range: slow differential sweep on pair A
alterparam sweep = 1
reset
save v(x) v(y1) v(y2)
tran 5n 34u
let dv = v(y1) - v(y2)
* the sweep is flat before 4 us, so the divisor is kept off zero
let slope = deriv(v(x)) / (deriv(dv) + 1e-12)
let n = length(time)
let centre = 0
let k = 0
repeat 20000
  if k < n - 1
    if time[k] > 4.1u
      if dv[k] <= 0
        let centre = k
      end
    end
  end
  let k = k + 1
end
if centre = 0
  echo "input sweep does not cross zero"
  set failed = 1
end
let gain0 = slope[centre]
let upper = 0
let lower = 0
let k = centre
repeat 20000
  if upper = 0
    if k < n - 2
      if slope[k] < 0.99 * gain0
        let upper = dv[k]
      end
      let k = k + 1
    end
  end
end
let k = centre
repeat 20000
  if lower = 0
    if k > 1
      if time[k] > 4.1u
        if slope[k] < 0.99 * gain0
          let lower = -dv[k]
        end
      end
      let k = k - 1
    end
  end
end
if upper = 0
  echo "gain does not fall 1 % inside the sweep"
  set failed = 1
end
if lower = 0
  echo "gain does not fall 1 % inside the sweep"
  set failed = 1
end

if $failed = 0
  let input_range_mv = 1000 * upper
  if lower < upper
    let input_range_mv = 1000 * lower
  end
  let x_offset_mv = 1000 * $offset_tran
  let idd_ua = 1e6 * $idd_tran
  echo "y_to_x_gain = $y_to_x_gain"
  echo "y_to_x_phase_deg = $y_to_x_phase_deg"
  echo "z_plus_gain = $z_plus_gain"
  echo "z_plus_phase_deg = $z_plus_phase_deg"
  echo "z_minus_gain = $z_minus_gain"
  echo "z_minus_phase_deg = $z_minus_phase_deg"
  echo "x_offset_mv = $&x_offset_mv"
  echo "idd_ua = $&idd_ua"
  echo "input_range_mv = $&input_range_mv"
  echo "spare_mv = $spare_mv"
end
.endc
.end
