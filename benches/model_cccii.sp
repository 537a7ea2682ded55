sasbiq model parameters of one CCCII

.param ib=80e-6

* supply, mid-rail and bias from ideal bench sources
* vcm has no source resistance here. X and Z+ would both return their current
* through it, and its swing would read as a higher Rx.
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vmid vcm 0 DC {vdd/2} PWL(0 0 1u {vdd/2})
Ibias bias 0 DC {ib} PWL(0 0 1u {ib})
Rbias bias 0 10meg

* Y driven straight from its source, X and both Z outputs held at vcm
Vy y 0 DC {vdd/2} AC 0
Vx x vcm DC 0 AC 0
Vzp zp vcm DC 0 AC 0
Vzn zn vcm DC 0 AC 0

* Z currents as voltages for .noise
Hzp nzp 0 Vzp 1
Hzn nzn 0 Vzn 1

xdut vdd 0 y x zp zn bias sasbiq_cccii

.control
set num_threads=1
set pi2 = 6.283185307
set failed = 0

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
    set failed = 1
    break
  end
  set ylevel = "$&level"
  echo "y_level_$tag = $ylevel"

  * CCCII2 sits on bp, which the CCCII1 loop sets, so each current is also
  * taken with Y off its own zero by the shifts that the other currents give
  foreach shift -30 0 30
    let ydc = $ylevel + $shift * 1e-3
    alter vy dc = $&ydc

    * the operating point must be the one that a power-up transient settles to
    save i(vdd) i(vx)
    tran 2n 6u uic
    let end = length(time) - 1
    let iddt = -i(vdd)[end]
    let ixt = i(vx)[end]
    set idd_tran = "$&iddt"
    set ix_tran = "$&ixt"
    if $shift = 0
      if abs(ixt) > 1e-6
        echo "X current did not settle at $tag uA"
        set failed = 1
        break
      end
    end
    op
    let drift = abs(-i(vdd) - $idd_tran) / $idd_tran + abs(i(vx) - $ix_tran) / $idd_tran
    if drift > 0.01
      echo "operating point disagrees with the transient at $tag uA, shift $shift mV"
      set failed = 1
      break
    end

    * transfer from Y to the X and Z currents
    save all
    alter vy ac = 1
    ac dec 10 1e5 1e8
    let gx = i(vx) / v(y)
    let gp = i(vzp) / v(y)
    let gn = -i(vzn) / v(y)
    let f_probe = real(frequency[20])
    if abs(f_probe - 1e7) > 1
      echo "probe point is not at 10 MHz"
      set failed = 1
      break
    end
    let figure = 1 / real(gx[0])
    echo "rx_ohm_{$tag}_{$shift} = $&figure"
    let figure = real(gp[0] / gx[0])
    echo "beta_p_{$tag}_{$shift} = $&figure"
    let figure = real(gn[0] / gx[0])
    echo "beta_n_{$tag}_{$shift} = $&figure"
    let figure = ph(gx[20] / gx[0])
    echo "gx_phase_{$tag}_{$shift} = $&figure"
    let zratio = gp / gx
    let figure = ph(zratio[20] / zratio[0])
    echo "zp_phase_{$tag}_{$shift} = $&figure"
    let zratio = gn / gx
    let figure = ph(zratio[20] / zratio[0])
    echo "zn_phase_{$tag}_{$shift} = $&figure"
    let figure = imag(-i(vy)[20]) / ($pi2 * 1e7)
    echo "cy_f_{$tag}_{$shift} = $&figure"
    alter vy ac = 0

    * Z+ and Z- output admittance
    alter vzp ac = 1
    ac dec 10 1e5 1e7
    let yz = -i(vzp)
    let figure = real(yz[0])
    echo "gzp_s_{$tag}_{$shift} = $&figure"
    let figure = imag(yz[20]) / ($pi2 * 1e7)
    echo "czp_f_{$tag}_{$shift} = $&figure"
    alter vzp ac = 0
    alter vzn ac = 1
    ac dec 10 1e5 1e7
    let yz = -i(vzn)
    let figure = real(yz[0])
    echo "gzn_s_{$tag}_{$shift} = $&figure"
    let figure = imag(yz[20]) / ($pi2 * 1e7)
    echo "czn_f_{$tag}_{$shift} = $&figure"
    alter vzn ac = 0

    if $shift = 0
      * Z current noise with Y held, the spectrum is the plot before the total
      noise v(nzp) vy dec 10 1e3 1e8 1
      setplot previous
      write cccii_zp_noise_{$tag}.raw onoise_spectrum
      noise v(nzn) vy dec 10 1e3 1e8 1
      setplot previous
      write cccii_zn_noise_{$tag}.raw onoise_spectrum
      setplot const
    end
  end
end

if $failed = 0
  echo "cccii_done = 1"
end
.endc

.end
