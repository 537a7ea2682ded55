* sasbiq bias mirrors

.subckt sasbiq_bias vdd vss ib1 ib2 bias_ddcc bias_c1 bias_c2

* IB1 input, stacked diodes
XM1C ib1 ib1 g1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; cascode diode, 8 uA/um at 160 uA
XM1 g1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; long L for matching and output resistance

* IB1 copies to the DDCC and CCCII1
XM2 s2 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; 1:1 with the input
XM2C bias_ddcc ib1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; cascode, as XM1C
XM3 s3 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; 1:1 with the input
XM3C bias_c1 ib1 s3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; cascode, as XM1C

* IB2 input and its copy to CCCII2
XM4C ib2 ib2 g4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; same stack as IB1, 5 uA/um at 100 uA
XM4 g4 g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; as XM1
XM5 s5 g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; 1:1 with the input
XM5C bias_c2 ib2 s5 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; cascode, as XM4C

* wire estimates
Cw_ib1 ib1 vss 20f
Cw_ib2 ib2 vss 20f
Cw_g1 g1 vss 15f
Cw_g4 g4 vss 10f
Cw_s2 s2 vss 3f
Cw_s3 s3 vss 3f
Cw_s5 s5 vss 3f
Cw_ddcc bias_ddcc vss 30f
Cw_c1 bias_c1 vss 30f
Cw_c2 bias_c2 vss 30f

.ends sasbiq_bias
