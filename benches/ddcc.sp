sasbiq DDCC block bench
.param ib1=80e-6 ib2=40e-6 sweep=0

* supplies, the DDCC on its own source for its current
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vdd} pwl(0 0 1u {vdd})
vmid mid 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
rvcm mid vcm 50

* bias pins from PMOS mirrors, as a bias DAC would feed them
iref1 pg1 0 dc {ib1} pwl(0 0 1u {ib1})
xpr1 pg1 pg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpo1 ib1 pg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
iref2 pg2 0 dc {ib2} pwl(0 0 1u {ib2})
xpr2 pg2 pg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpo2 ib2 pg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* bias block, its CCCII outputs into the CCCII input diodes
xbias vdd 0 ib1 ib2 bias_ddcc bias_c1 bias_c2 sasbiq_bias
xc1 bias_c1 bias_c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
xc2 bias_c2 bias_c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
cbias bias_ddcc 0 60f

* Y drive. The sweep run moves Y1 and Y2 apart by up to 0.6 V with their mean at vcm.
vy1 y1 y1s dc 0 ac 1
vs1 y1s vcm dc 0 pwl(0 0 4u 0 4.01u {-0.3*sweep} 34u {0.3*sweep})
vs2 y2 vcm dc 0 pwl(0 0 4u 0 4.01u {0.3*sweep} 34u {-0.3*sweep})
vy3 y3 vcm dc 0

xd vddd 0 y1 y2 y3 x x zp zn bias_ddcc sasbiq_ddcc

* X load: R1 and its hp tap as drawn in the core, next-stage load and the core's wiring
vix x xl dc 0
xr1e xl hpl 0 sky130_fd_pr__res_high_po w=1.41 l=2.27
xr1f xl hpl 0 sky130_fd_pr__res_high_po w=1.41 l=2.27
xr1g xl hpl 0 sky130_fd_pr__res_high_po w=1.41 l=2.27
xr1h xl hpl 0 sky130_fd_pr__res_high_po w=1.41 l=2.27
xr1a hpl vcm 0 sky130_fd_pr__res_high_po w=1.41 l=23.11
xr1b hpl vcm 0 sky130_fd_pr__res_high_po w=1.41 l=23.11
xr1c hpl vcm 0 sky130_fd_pr__res_high_po w=1.41 l=23.11
xr1d hpl vcm 0 sky130_fd_pr__res_high_po w=1.41 l=23.11
cnext hpl 0 0.25p
cwire_x xl 0 60f
cwire_hp hpl 0 60f

* Z+ into a level near bp, Z- to vcm
vzp zp 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vzn zn vcm dc 0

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
end
.endc
.end
