sasbiq DDCC loop stability
.param ib1=80e-6 ib2=40e-6

* whole filter at the same bias, for f0
vdd vdd 0 {vdd}
vsig src mid dc 0 ac 1
.include "$ROOT/benches/fixture.spice"

* DDCC alone, Y2 and Y3 at vcm and Z+ held at the band-pass level
vloop_mid loop_mid 0 {vdd/2}
rloop_vcm loop_mid loop_vcm 50
vloop_in loop_in 0 {vdd/2}
rloop_in loop_in loop_y1 1k
iloop_bias loop_bias 0 {ib1}
rloop_bias loop_bias 0 10meg
xloop vdd 0 loop_y1 loop_vcm loop_vcm loop_x loop_xs loop_zp loop_zn loop_bias sasbiq_ddcc
vloop_zp loop_zp 0 {vdd/2-0.1}
vloop_zn loop_zn loop_vcm 0

* R1 as drawn in the core
xr1a loop_x loop_vcm 0 sky130_fd_pr__res_high_po w=1.41 l=26.6
xr1b loop_x loop_vcm 0 sky130_fd_pr__res_high_po w=1.41 l=26.6
xr1c loop_x loop_vcm 0 sky130_fd_pr__res_high_po w=1.41 l=26.6
xr1d loop_x loop_vcm 0 sky130_fd_pr__res_high_po w=1.41 l=26.6

* hp loads. The core's hp wiring estimate is kept here as a bench element,
* because a drawn core drops its cells' estimates and the margin would read high.
cloop_next loop_x 0 0.25p
cloop_wire loop_x 0 0.1p

* Tian probe between x and xs
vprobe loop_xs loop_x dc 0 ac 0
iprobe 0 loop_x dc 0 ac 0

.control
set num_threads=1
foreach microamps 20 80 160
  alterparam ib1 = {$microamps*1e-6}
  reset

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10k 20g
  set voltage_plot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10k 20g
  set current_plot = $curplot

  * return ratio from the two runs
  let tv = -{$voltage_plot}.v(loop_x) / {$voltage_plot}.v(loop_xs)
  let ti = -(1 + i(vprobe)) / i(vprobe)
  let tloop = (tv * ti - 1) / (tv + ti + 2)
  write stab_{$microamps}.raw tloop v(bp) v(vin)

  destroy $voltage_plot
  destroy $current_plot
end
.endc
.end
