* sasbiq translinear class-AB CCCII

.subckt sasbiq_cccii vdd vss y x zp zn bias

* bias pin and copies
XM1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86   ; IB, low Vsg for the sources below
XM2 yp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22   ; IB/2, little Vsd left at ss_cold
XM3 sink bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   ; IB/4
XM4 casn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; IB/8
XM5 sink sink vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XM6 yn sink vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54   ; IB/2, wide for a low Vdsat
XM7 casp sink vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; IB/8
XM8 casn casn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; cascode bias
XM9 casp casp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; cascode bias

* input followers
XM10 vdd y yn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; half of XM12
XM11 vss y yp vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74   ; half of XM13

* X stage
XM12 top yp x vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54   ; Rx
XM13 bot yn x vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5   ; Rx

* top mirror, copies of the XM12 current
XM14 top_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
XM15 top casp top_s vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
XM16 topz_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
XM17 zp casp topz_s vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
XM18 topr_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM19 rn casp topr_s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* bottom mirror, copies of the XM13 current
XM20 bot_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XM21 bot casn bot_s vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XM22 botz_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XM23 zp casn botz_s vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XM24 botr_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM25 rp casn botr_s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Z- sink, XM12 current turned round
XM26 rn_s rn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM27 rn casn rn_s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM28 zn_ns rn vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XM29 zn casn zn_ns vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* Z- source, XM13 current turned round
XM30 rp_s rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM31 rp casp rp_s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM32 zn_ps rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
XM33 zn casp zn_ps vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86

* wire estimates
Cw_y y vss 10f
Cw_x x vss 20f
Cw_zp zp vss 15f
Cw_zn zn vss 15f
Cw_bias bias vss 10f
Cw_yp yp vss 10f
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
