* DDCC block fixture: supplies, bias block, X load and Z outputs

* supplies, the DDCC on its own source for its current
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vdd} pwl(0 0 1u {vdd})
vmid mid 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
rvcm mid vcm 50

* bias pins from PMOS mirrors, as a bias DAC would feed them
iref1 pg1 0 dc {ib1} pwl(0 0 1u {ib1})
xpr1 pg1 pg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpo1 ib1 pg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
iref2 pg2 0 dc {ib2} pwl(0 0 1u {ib2})
xpr2 pg2 pg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpo2 ib2 pg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* bias block, its CCCII outputs into the CCCII input diodes
xbias vdd 0 ib1 ib2 bias_ddcc bias_c1 bias_c2 sasbiq_bias
xc1 bias_c1 bias_c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
xc2 bias_c2 bias_c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
cbias bias_ddcc 0 60f

xd vddd 0 y1 y2 y3 x x zp zn bias_ddcc sasbiq_ddcc

* X load: R1 and its hp tap as drawn in the core, next-stage load and the core's wiring
vix x xl dc 0
xr1e xl hpl 0 sky130_fd_pr__res_high_po w=1.41 l=2.96
xr1f xl hpl 0 sky130_fd_pr__res_high_po w=1.41 l=2.96
xr1g xl hpl 0 sky130_fd_pr__res_high_po w=1.41 l=2.96
xr1h xl hpl 0 sky130_fd_pr__res_high_po w=1.41 l=2.96
xr1a hpl vcm 0 sky130_fd_pr__res_high_po w=1.41 l=22.42
xr1b hpl vcm 0 sky130_fd_pr__res_high_po w=1.41 l=22.42
xr1c hpl vcm 0 sky130_fd_pr__res_high_po w=1.41 l=22.42
xr1d hpl vcm 0 sky130_fd_pr__res_high_po w=1.41 l=22.42
cnext hpl 0 0.25p
cwire_x xl 0 60f
cwire_hp hpl 0 60f

* Z+ into a level near bp, Z- to vcm
vzp zp 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vzn zn vcm dc 0
