sasbiq DDCC loop in the filter
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 {vdd}
vsig src mid dc 0 ac 0
.include "$ROOT/cells/sasbiq_core.spice"
.include "$ROOT/benches/board.spice"

* The top level of cells/sasbiq.spice with x and xs kept apart for the
* probe. Its instances and wire estimates must follow that file.
xcore vdd 0 vin vcm lp bp hp x xs bias_ddcc bias_c1 bias_c2 sasbiq_core
xbias vdd 0 ib1 ib2 bias_ddcc bias_c1 bias_c2 sasbiq_bias
cw_ib1 ib1 0 50f
cw_ib2 ib2 0 50f
cw_bias_ddcc bias_ddcc 0 40f
cw_bias_c1 bias_c1 0 40f
cw_bias_c2 bias_c2 0 40f

* Tian probe, series voltage towards xs and current into x
vprobe xs x dc 0 ac 0
iprobe 0 x dc 0 ac 0

.control
set num_threads=1
foreach microamps 20 80 160
  alterparam ib1 = {$microamps*1e-6}
  reset

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  alter vsig acmag = 0
  ac dec 40 10k 20g
  set voltage_plot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10k 20g
  set current_plot = $curplot

  * filter response with the probe quiet, for f0
  alter iprobe acmag = 0
  alter vsig acmag = 1
  ac dec 40 10k 20g

  * return ratio from the two probe runs
  let tv = -{$voltage_plot}.v(x) / {$voltage_plot}.v(xs)
  let ivp = {$current_plot}.vprobe#branch
  let ti = -(1 + ivp) / ivp
  let tloop = (tv * ti - 1) / (tv + ti + 2)
  write stab_{$microamps}.raw tloop v(bp) v(vin)

  destroy all
end
.endc
.end
