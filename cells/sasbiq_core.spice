* sasbiq filter core

.subckt sasbiq_core vdd vss vin vcm lp bp hp x xs bias_ddcc bias_c1 bias_c2

* conveyors
XDDCC vdd vss vin lp qn x xs bp vcm bias_ddcc sasbiq_ddcc
XCCCII1 vdd vss bp vcm lp vcm bias_c1 sasbiq_cccii
XCCCII2 vdd vss bp vcm vdd qn bias_c2 sasbiq_cccii

* R1 from x to vcm, tapped for hp
* The lag of the damping path through CCCII2 lifts the whole high-pass
* response by about 1.3 dB above f0, as a gain error would. hp is taken at
* Rb/(Ra + Rb) = 7/8 of x to cancel it, and Ra + Rb keeps the old R1.
XR1A hp vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.11    ; Rb, four 5.6 kOhm units, 1.4 kOhm
XR1B hp vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.11
XR1C hp vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.11
XR1D hp vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.11
XR1E x hp vss sky130_fd_pr__res_high_po w=1.41 l=2.27    ; Ra, four 800 Ohm units, 200 Ohm, short to keep capacitance off x
XR1F x hp vss sky130_fd_pr__res_high_po w=1.41 l=2.27
XR1G x hp vss sky130_fd_pr__res_high_po w=1.41 l=2.27
XR1H x hp vss sky130_fd_pr__res_high_po w=1.41 l=2.27

* R2, four parallel 5.72 kOhm units from qn to vcm
XR2A qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61    ; 1.43 kOhm in all, twice Rx2 at 40 uA, so the band-pass peak is 0.5
XR2B qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2C qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2D qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61

* C1, eight MIM units on bp
XC1A bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8    ; C1 R1/(C2 Rx1) near 4 halves the bp swing at f0 for the same f0 and Q
XC1B bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC1C bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC1D bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC1E bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC1F bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC1G bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC1H bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8

* C2, eight MIM units on lp
XC2A lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8    ; equal to C1, unit shared so the ratio tracks
XC2B lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2C lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2D lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2E lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2F lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2G lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2H lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8

.ends sasbiq_core
