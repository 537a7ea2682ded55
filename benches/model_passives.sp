sasbiq model parameters of one unit of each passive

* MIM unit of C1 and C2
vc c 0 dc {vdd/2} ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4

* res_high_po units of Ra, Rb and R2, each across a small drive at mid-rail
va a 0 dc {vdd/2} ac 1
xra a am 0 sky130_fd_pr__res_high_po w=1.41 l=2.96
vam am 0 dc {vdd/2}
vb b 0 dc {vdd/2} ac 1
xrb b bm 0 sky130_fd_pr__res_high_po w=1.41 l=22.42
vbm bm 0 dc {vdd/2}
vr r 0 dc {vdd/2} ac 1
xr2 r rm 0 sky130_fd_pr__res_high_po w=1.41 l=23.61
vrm rm 0 dc {vdd/2}

.control
set num_threads=1
op
ac lin 1 1e6 1e6
let figure = imag(-i(vc)) / (6.283185307 * 1e6)
echo "c_unit_f = $&figure"
let figure = 1 / real(-i(va))
echo "ra_unit_ohm = $&figure"
let figure = 1 / real(-i(vb))
echo "rb_unit_ohm = $&figure"
let figure = 1 / real(-i(vr))
echo "r2_unit_ohm = $&figure"
echo "passives_done = 1"
.endc
.end
