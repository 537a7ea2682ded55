sasbiq CCCII block bench

.param ib=80e-6

* supply, mid-rail and bias
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vmid mid 0 DC {vdd/2} PWL(0 0 1u {vdd/2})
Rmid mid vcm 50
Ibias bias 0 DC {ib} PWL(0 0 1u {ib})
Rbias bias 0 10meg

* Y drive
Vy drive 0 DC {vdd/2} AC 0
Ry drive y 1k

* X and Z- held at vcm, whose source resistance their balanced currents leave
* quiet, as in the filter. Z+ returns to mid, because its current through the
* 50 Ohm would move X and read as an Rx some 13 % high.
Vx x vcm DC 0 AC 0
Vzp zp mid DC 0 AC 0
Vzn zn vcm DC 0 AC 0

* core wiring on X and the Z nets, kept here because a drawn core drops its own estimates
Cwire_x vcm 0 0.2p
Cwire_zp zp 0 0.2p
Cwire_zn zn 0 0.2p

xdut vdd 0 y x zp zn bias sasbiq_cccii

.control
set num_threads=1
set pi2 = 6.283185307
set worst = 0
set failed = 0

* every device that carries signal, for the saturation margins
set ndevs = ( xm6 xm10 xm12 xm20 xm21 xm22 xm23 xm24 xm25 xm26 xm27 xm28 xm29 )
set pdevs = ( xm2 xm11 xm13 xm14 xm15 xm16 xm17 xm18 xm19 xm30 xm31 xm32 xm33 )

foreach tag 20 40 80 160 188
  let ibv = $tag * 1e-6
  alterparam ib = $&ibv
  reset

  * Y level that zeroes the X current
  dc vy 0.5 1.5 2m
  let ix = i(vx)
  let vys = v(drive)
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
    continue
  end
  set ylevel = "$&level"
  alter vy dc = $ylevel

  * power-up transient, then the operating point it settles to
  save i(vdd) i(vx) v(x) v(y)
  foreach dev $ndevs
    save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  foreach dev $pdevs
    save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
  tran 2n 6u uic
  let end = length(time) - 1
  let ixt = abs(i(vx)[end])
  let iddt = -i(vdd)[end] - ibv
  let offt = v(x)[end] - v(y)[end]
  set idd_tran = "$&iddt"
  set off_tran = "$&offt"
  let off_mv = offt * 1e3
  set offset_$tag = "$&off_mv"
  if ixt > 1e-6
    echo "X current did not settle at $tag uA"
    set failed = 1
    continue
  end

  * drain-source voltage above saturation, least over the signal devices, at the end of the transient
  let spare = 1
  set tight = none
  foreach dev $ndevs
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds][end]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat][end])
    if margin < spare
      let spare = margin
      set tight = $dev
    end
  end
  foreach dev $pdevs
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat][end])
    if margin < spare
      let spare = margin
      set tight = $dev
    end
  end
  let spare_mv = spare * 1e3
  set spare_$tag = "$&spare_mv"
  echo "least margin at $tag uA in $tight"
  save all

  * a failed op turns into a transient one, so it must agree with the settled transient
  op
  let iddo = -i(vdd) - ibv
  let drift = abs(iddo - $idd_tran) / $idd_tran
  if drift > 0.01
    echo "operating point disagrees with the transient at $tag uA"
    set failed = 1
    continue
  end

  * the small-signal figures are taken at the default biases and the ends of the f0 range
  if $tag = 20
    continue
  end
  if $tag = 188
    continue
  end

  * signal currents of the two X-stage halves and the X current's second
  * harmonic, from Y 25 mV either side of its level with X held
  if $tag < 160
    let ya = $ylevel - 0.025
    let yb = $ylevel + 0.025
    save i(vx) @m.xdut.xm12.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
    dc vy $&ya $&yb 25m
    let in = @m.xdut.xm12.msky130_fd_pr__nfet_01v8_lvt[id]
    let ip = @m.xdut.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
    let ix = i(vx)
    if length(ix) < 3
      echo "share sweep stopped short at $tag uA"
      set failed = 1
      continue
    end
    let swing_n = abs(in[2] - in[0])
    let swing_p = abs(ip[2] - ip[0])
    let share = swing_n / swing_p
    if swing_p > swing_n
      let share = swing_p / swing_n
    end
    let hd2 = 20 * log10(abs(ix[2] + ix[0] - 2 * ix[1]) / abs(2 * (ix[2] - ix[0])))
    set share_$tag = "$&share"
    set hd2_$tag = "$&hd2"
    save all
  end

  * Rx from Y to the X current, as the filter uses it, and the Z current gains
  alter vy ac = 1
  ac dec 10 1e5 1e8
  let rx = 1 / real(i(vx)[0] / v(y)[0])
  let gain_p = i(vzp) / i(vx)
  let gain_n = -i(vzn) / i(vx)
  let band = real(frequency) le 2.01e7
  let error_p = vecmax(abs(mag(gain_p) - 1) * band)
  let error_n = vecmax(abs(mag(gain_n) - 1) * band)
  if error_p > $worst
    set worst = "$&error_p"
  end
  if error_n > $worst
    set worst = "$&error_n"
  end
  set rx_$tag = "$&rx"
  alter vy ac = 0

  * phases and copy errors at 10 MHz, the 21st point of the sweep
  if $tag < 160
    let f_probe = real(frequency[20])
    if abs(f_probe - 1e7) > 1
      echo "phase probe is not at 10 MHz"
      set failed = 1
    end
    let deg = 180 / 3.14159265358979
    let gx = i(vx) / v(y)
    let gx_phase = cph(gx[20]) * deg
    let zp_phase = cph(gain_p[20]) * deg
    let zn_phase = cph(gain_n[20]) * deg
    let zp_error = abs(1 - gain_p[20]) * 100
    let zn_error = abs(1 - gain_n[20]) * 100
    set gx_phase_$tag = "$&gx_phase"
    set zp_phase_$tag = "$&zp_phase"
    set zn_phase_$tag = "$&zn_phase"
    set zp_error_$tag = "$&zp_error"
    set zn_error_$tag = "$&zn_error"
  end

  if $tag = 80
    let beta_p = real(gain_p[10])
    let beta_n = real(gain_n[10])
    set beta_p = "$&beta_p"
    set beta_n = "$&beta_n"

    * X port resistance with Y held, over Rx gives the Y to X voltage gain
    alter vx ac = 1
    ac dec 10 1e5 1e7
    let alpha = real(-v(x)[0] / i(vx)[0]) / $rx_80
    set alpha = "$&alpha"

    * Z+ admittance, wiring included
    alter vx ac = 0
    alter vzp ac = 1
    ac dec 10 1e5 1e7
    let yz = -i(vzp) / v(zp)
    let cz = imag(yz[20]) / ($pi2 * 1e7) * 1e15
    let rz = 1e-3 / real(yz[10])
    set cz = "$&cz"
    set rz = "$&rz"

    * Y input admittance
    alter vzp ac = 0
    alter vy ac = 1
    ac dec 10 1e5 1e7
    let yy = (v(drive) - v(y)) / 1k / v(y)
    let cy = imag(yy[20]) / ($pi2 * 1e7) * 1e15
    set cy = "$&cy"
    alter vy ac = 0

    let idd_ua = $idd_tran * 1e6
    set idd = "$&idd_ua"
  end

end

if $failed = 0
  let rx_ohm = $rx_80
  let rx40_ohm = $rx_40
  let rx160_ohm = $rx_160
  let beta_err_pct = $worst * 100
  echo "rx_ohm = $&rx_ohm"
  echo "rx40_ohm = $&rx40_ohm"
  echo "rx160_ohm = $&rx160_ohm"
  echo "offset_mv = $offset_160"
  echo "offset40_mv = $offset_40"
  echo "offset80_mv = $offset_80"
  let spare_all = $spare_20
  if $spare_160 < spare_all
    let spare_all = $spare_160
  end
  if $spare_188 < spare_all
    let spare_all = $spare_188
  end
  echo "spare_mv = $&spare_all"
  echo "spare20_mv = $spare_20"
  echo "spare160_mv = $spare_160"
  echo "spare188_mv = $spare_188"
  echo "share_ratio = $share_80"
  echo "share40_ratio = $share_40"
  echo "hd2x_db = $hd2_80"
  echo "hd2x40_db = $hd2_40"
  echo "beta_p = $beta_p"
  echo "beta_n = $beta_n"
  echo "alpha = $alpha"
  echo "beta_err_pct = $&beta_err_pct"
  echo "cz_ff = $cz"
  echo "rz_kohm = $rz"
  echo "cy_ff = $cy"
  echo "idd_ua = $idd"
  echo "gx_phase_deg = $gx_phase_80"
  echo "zp_phase_deg = $zp_phase_80"
  echo "zn_phase_deg = $zn_phase_80"
  echo "zp_error_pct = $zp_error_80"
  echo "zn_error_pct = $zn_error_80"
  echo "gx_phase40_deg = $gx_phase_40"
  echo "zp_phase40_deg = $zp_phase_40"
  echo "zn_phase40_deg = $zn_phase_40"
  echo "zp_error40_pct = $zp_error_40"
  echo "zn_error40_pct = $zn_error_40"
end
.endc

.end
