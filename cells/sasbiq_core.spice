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

* R2, eight parallel 5.72 kOhm units from qn to vcm
XR2A qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61    ; 715 Ohm in all, equal to Rx2 as the filter sees it at 40 uA
XR2B qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2C qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2D qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2E qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2F qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2G qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61
XR2H qn vcm vss sky130_fd_pr__res_high_po w=1.41 l=23.61

* C1, four MIM units on bp
XC1A bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8    ; unit shared with C2 so the ratio tracks, side centres f0 between the ss_hot and ff_cold values
XC1B bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC1C bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC1D bp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8

* C2, sixteen MIM units on lp
XC2A lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8    ; four times C1 for Q = 1 at the default biases
XC2B lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2C lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2D lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2E lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2F lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2G lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2H lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2I lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2J lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2K lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2L lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2M lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2N lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2O lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
XC2P lp vss sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8

.ends sasbiq_core
