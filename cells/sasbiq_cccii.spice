* sasbiq translinear class-AB CCCII

.subckt sasbiq_cccii vdd vss y x zp zn bias

* bias pin and sources
XM1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=1 nf=12 ad=26.1 as=30.45 pd=183.5 ps=214.1   ; IB, long because its copies see Vsd from 0.25 to 1.3 V
XM2 yp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=135 l=1 nf=9 ad=21.75 as=21.75 pd=152.9 ps=152.9   ; 3/4 IB
XM3 sink bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=1 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16   ; IB/4, wide so its mismatch does not move the loop current
XM4 casn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.25 l=1 ad=3.263 as=3.263 pd=23.08 ps=23.08   ; IB/16
XM5 sink sink vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74   ; IB/4 reference
XM6 yn sink vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.4   ; 5/4 IB, sparse for Vds at ss_cold
XM7 casp sink vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; IB/16
XM8 casn casn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=1 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XM9 casp casp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input followers and X stage
* The loop NMOS sit in isolated p-wells with the body on the source. Both
* followers run denser than the X stage, so the loop current rises with
* temperature and holds Rx over the corners. XM10 is dense and XM11 sparse so
* that gm/I of XM10 times XM12 equals that of XM11 times XM13, which keeps the
* X-to-Y offset from moving with IB. The followers carry twice the current of
* the first sizing because their output poles set most of the Y-to-Z phase.
XM10 vdd y yn yn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; dense, short for little gate load on y
XM11 vss y yp yp sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1   ; sparse, own well
XM12 top yp x x sky130_fd_pr__nfet_01v8_lvt w=90 l=0.25 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9   ; near 1 uA/um, low Vgs leaves XM2 its Vsd
XM13 bot yn x x sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4   ; own well on x, L = 0.5 for output resistance

* top mirror
XM14 top_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32   ; short, low Vsg keeps XM12 saturated at ss_cold
XM15 top casp top_s vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5   ; wide for a low Vdsat at ff_hot
XM16 topz_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32   ; Z+ copy of XM14
XM17 zp casp topz_s vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5   ; Z+ cascode, as XM15
XM18 topr_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16   ; half copy into the Z- sink
XM19 rn casp topr_s vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74   ; half of XM15

* bottom mirror
XM20 bot_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; sparse, low Vgs leaves XM13 its Vsd
XM21 bot casn bot_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XM22 botz_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; Z+ copy of XM20
XM23 zp casn botz_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; Z+ cascode, as XM21
XM24 botr_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; half copy into the Z- source
XM25 rp casn botr_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; half of XM21

* Z- sink, twice the half copy of the XM12 current
* XM28 and XM32 are 2.5 % short of twice XM26 and XM30, which takes out the
* Z- gain error that the cascodes' unequal drain voltages leave. Faster
* turn-round mirrors were tried and cost the DDCC loop its phase margin
* through qn, so these keep the first sizing.
XM26 rn_s rn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; as XM24
XM27 rn casn rn_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; as XM25
XM28 zn_ns rn vss vss sky130_fd_pr__nfet_01v8_lvt w=58.5 l=0.25 nf=6 ad=8.483 as=11.31 pd=60.24 ps=80.32
XM29 zn casn zn_ns vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; as XM21

* Z- source, twice the half copy of the XM13 current
XM30 rp_s rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM31 rp casp rp_s vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.5 nf=4 ad=5.075 as=7.613 pd=36.16 ps=54.24
XM32 zn_ps rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=58.5 l=0.35 nf=6 ad=8.483 as=11.31 pd=60.24 ps=80.32
XM33 zn casp zn_ps vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=8 ad=10.15 as=12.69 pd=72.32 ps=90.4   ; twice XM31

.ends sasbiq_cccii
