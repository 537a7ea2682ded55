* sasbiq translinear class-AB CCCII

.subckt sasbiq_cccii vdd vss y x zp zn bias

* bias pin and sources
XM1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5   ; IB, L matched to XM2
XM2 yp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5   ; IB, low density for Vsd at ss_cold
XM3 sink bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; IB/8
XM4 casn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; IB/16
XM5 sink sink vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; long for copy accuracy at low Vds
XM6 yn sink vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2   ; IB/2
XM7 casp sink vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; IB/16
XM8 casn casn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; cascode bias
XM9 casp casp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.75 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; cascode bias

* input followers
* XM12 sees about 0.5 V more source-to-body voltage than XM10, so XM11 is drawn
* longer than XM13 to balance the loop. Both PMOS sit in their own n-well.
XM10 vdd y yn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   ; short for a fast yn node
XM11 vss y yp yp sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2   ; own well, L = 0.5 against the body effect of XM12

* X stage
XM12 top yp x vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.25 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247   ; Rx, short for a small gate load on yp
XM13 bot yn x x sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247   ; Rx, own well on x

* top mirror
XM14 top_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1   ; short and near 1 uA/um, keeps XM12 saturated at ss_cold
XM15 top casp top_s vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; L = 0.75 for copy accuracy
XM16 topz_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1   ; Z+ copy of XM14
XM17 zp casp topz_s vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; Z+ cascode, as XM15
XM18 topr_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1   ; copy of XM14 into the Z- sink
XM19 rn casp topr_s vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; as XM15

* bottom mirror
XM20 bot_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   ; dense, bot has room below x
XM21 bot casn bot_s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; L = 0.5 for copy accuracy
XM22 botz_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   ; Z+ copy of XM20
XM23 zp casn botz_s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; Z+ cascode, as XM21
XM24 botr_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   ; copy of XM20 into the Z- source
XM25 rp casn botr_s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; as XM21

* Z- sink, full-scale turn-round of the XM12 current
XM26 rn_s rn vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   ; as XM20, diode of the Z- sink
XM27 rn casn rn_s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; as XM21
XM28 zn_ns rn vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   ; Z- copy of XM26
XM29 zn casn zn_ns vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; as XM21

* Z- source, full-scale turn-round of the XM13 current
XM30 rp_s rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1   ; as XM14
XM31 rp casp rp_s vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; as XM15
XM32 zn_ps rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1   ; Z- copy of XM30
XM33 zn casp zn_ps vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; as XM15

* wire estimates
Cw_y y vss 10f
Cw_x x vss 20f
Cw_zp zp vss 15f
Cw_zn zn vss 15f
Cw_bias bias vss 10f
Cw_yp yp vss 40f   ; includes the XM11 well
Cw_yn yn vss 10f
Cw_sink sink vss 5f
Cw_casn casn vss 10f
Cw_casp casp vss 10f
Cw_top top vss 20f
Cw_bot bot vss 15f
Cw_rn rn vss 10f
Cw_rp rp vss 10f
Cw_top_s top_s vss 3f
Cw_topz_s topz_s vss 3f
Cw_topr_s topr_s vss 3f
Cw_bot_s bot_s vss 3f
Cw_botz_s botz_s vss 3f
Cw_botr_s botr_s vss 3f
Cw_rn_s rn_s vss 3f
Cw_zn_ns zn_ns vss 3f
Cw_rp_s rp_s vss 3f
Cw_zn_ps zn_ps vss 3f

.ends sasbiq_cccii
