* sasbiq filter core

.subckt sasbiq_core vdd vss vin vcm lp bp hp x xs bias_ddcc bias_c1 bias_c2

* conveyors
XDDCC vdd vss vin lp qn x xs bp vcm bias_ddcc sasbiq_ddcc
XCCCII1 vdd vss bp vcm lp vcm bias_c1 sasbiq_cccii
XCCCII2 vdd vss bp vcm vdd qn bias_c2 sasbiq_cccii

* R1 from x to vcm, tapped for hp
* The lag of the damping path through CCCII2 and the DDCC lifts the whole
* high-pass response above f0, as a gain error would, and more at high IB2.
* hp is taken at Rb/(Ra + Rb) = 0.85 of x, which centres hp at 5 f0 between
* IB2 = 12.5 and 100 uA over the corners. Ra + Rb keeps R1 at 1.6 kOhm.
XR1A hp vcm vss sky130_fd_pr__res_high_po w=1.41 l=22.42    ; Rb, four 5.44 kOhm units, 1.36 kOhm
XR1B hp vcm vss sky130_fd_pr__res_high_po w=1.41 l=22.42
XR1C hp vcm vss sky130_fd_pr__res_high_po w=1.41 l=22.42
XR1D hp vcm vss sky130_fd_pr__res_high_po w=1.41 l=22.42
XR1E x hp vss sky130_fd_pr__res_high_po w=1.41 l=2.96    ; Ra, four 960 Ohm units, 240 Ohm, short to keep capacitance off x
XR1F x hp vss sky130_fd_pr__res_high_po w=1.41 l=2.96
XR1G x hp vss sky130_fd_pr__res_high_po w=1.41 l=2.96
XR1H x hp vss sky130_fd_pr__res_high_po w=1.41 l=2.96

* R2, four parallel 5.72 kOhm units from qn to vcm
XR2A qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61    ; 1.43 kOhm in all, twice Rx2 at 40 uA, so the band-pass peak is 0.5
XR2B qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2C qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2D qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61

* C1, eight MIM units on bp
XC1A bp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4    ; C1 R1/(C2 Rx1) near 4 halves the bp swing at f0 for the same f0 and Q, side centres f0 between ss_hot and ff_cold
XC1B bp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC1C bp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC1D bp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC1E bp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC1F bp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC1G bp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC1H bp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4

* C2, eight MIM units on lp
XC2A lp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4    ; equal to C1, unit shared so the ratio tracks
XC2B lp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC2C lp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC2D lp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC2E lp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC2F lp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC2G lp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC2H lp vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4

.ends sasbiq_core
