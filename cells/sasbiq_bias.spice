* sasbiq bias block

.subckt sasbiq_bias vdd vss ib1 ib2 bias_ddcc bias_c1 bias_c2

* DDCC reference, (vdd - Vgs)/R
XRR1 vdd rr1 vss sky130_fd_pr__res_high_po w=1.41 l=67   ; 15.7 kOhm units, width of the DDCC degeneration so the two track
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po w=1.41 l=67
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po w=1.41 l=67
XRR4 rr3 rr4 vss sky130_fd_pr__res_high_po w=1.41 l=67
XRR5 rr4 rr5 vss sky130_fd_pr__res_high_po w=1.41 l=67
XRR6 rr5 casn vss sky130_fd_pr__res_high_po w=1.41 l=67
XRR7 casn rr7 vss sky130_fd_pr__res_high_po w=1.41 l=67   ; the last two units lift casn about 0.3 V over nr
XRR8 rr7 nr vss sky130_fd_pr__res_high_po w=1.41 l=67
XMR nr nr vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 10 uA at tt, near threshold

* DDCC bias copy
XMD sd nr vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; twice the reference
XMDC bias_ddcc casn sd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IB1 input, low-voltage cascode
XM1C ib1 casn s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM1 s1 ib1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; 4 uA/um at 160 uA
* While vdd ramps, casn is still low and XM1C is off, so this small diode
* carries the pin current and keeps ib1 bounded. It sits below threshold once casn is up.
XM1S ib1 ib1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IB1 copy to CCCII1
XM2 s2 ib1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM2C bias_c1 casn s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* IB2 input, low-voltage cascode
XM4C ib2 casn s4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM4 s4 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM4S ib2 ib2 s4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as XM1S

* IB2 copy to CCCII2
XM5 s5 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM5C bias_c2 casn s5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* wire estimates
Cw_ib1 ib1 vss 25f
Cw_ib2 ib2 vss 25f
Cw_casn casn vss 15f
Cw_nr nr vss 10f
Cw_sd sd vss 3f
Cw_s1 s1 vss 3f
Cw_s2 s2 vss 3f
Cw_s4 s4 vss 3f
Cw_s5 s5 vss 3f
Cw_ddcc bias_ddcc vss 30f
Cw_c1 bias_c1 vss 30f
Cw_c2 bias_c2 vss 30f

.ends sasbiq_bias
