sasbiq CCCII Y to Z- transfer at 10 and 50 MHz against IB

.param ib=80e-6

* Y driven straight from its source, X and both Z outputs held at vcm
Vdd vdd 0 DC {vdd}
Vmid vcm 0 DC {vdd/2}
Ibias bias 0 DC {ib}
Vy y 0 DC {vdd/2} AC 0
Vx x vcm DC 0 AC 0
Vzp zp vcm DC 0 AC 0
Vzn zn vcm DC 0 AC 0

xdut vdd 0 y x zp zn bias sasbiq_cccii

.control
set num_threads=1
let deg = 180 / 3.14159265358979
foreach tag 12.5 20 40 80 100 160
  let ibv = $tag * 1e-6
  alterparam ib = $&ibv
  reset

  * Y level that zeroes the X current
  save i(vx) v(y)
  dc vy 0.5 1.5 2m
  let ix = i(vx)
  let vys = v(y)
  let k = 0
  let found = 0
  let level = 0
  repeat 499
    if found = 0
      if ix[k] * ix[k+1] <= 0
        let level = vys[k] - ix[k] * (vys[k+1] - vys[k]) / (ix[k+1] - ix[k])
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "no Y level zeroes the X current at $tag uA"
    quit 1
  end
  alter vy dc = $&level

  * 5 MHz stands in for DC, 10 MHz is the second point and 50 MHz the last
  save all
  alter vy ac = 1
  ac lin 10 5e6 50e6
  let gx = i(vx) / v(y)
  let gn = -i(vzn) / v(y)
  if abs(real(frequency[1]) - 1e7) > 1
    echo "probe point is not at 10 MHz"
    quit 1
  end
  let figure = 1 / real(gx[0])
  echo "rx_ohm_$tag = $&figure"
  let figure = cph(gx[1]) * deg
  echo "gx10_deg_$tag = $&figure"
  let figure = cph(gn[1]) * deg
  echo "zn10_deg_$tag = $&figure"
  let figure = abs(gn[9]) / abs(gn[0])
  echo "zn50_gain_$tag = $&figure"
  let figure = cph(gn[9]) * deg
  echo "zn50_deg_$tag = $&figure"
  alter vy ac = 0
end
.endc

.end
