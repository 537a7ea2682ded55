* sasbiq translinear class-AB CCCII

.subckt sasbiq_cccii vdd vss y x zp zn bias

* bias pin and sources
XM1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22   ; IB, long because its copies see Vsd from 0.1 to 1.3 V
XM2 yp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9   ; IB/2, sparse for its Vsd under a dense XM12 at ss_cold
XM3 sink bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74   ; IB/4, wide so its mismatch does not move the loop current
XM4 casn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; IB/16
* The sink mirror is at L = 0.5, which halves the drain capacitance that XM6
* puts on yn. The lag of yn is what sets the XM13 half behind the XM12 half at
* f0, and with it the second harmonic left in the X current. XM6 runs at a
* lower Vds than the diode XM5, which at this length costs it about 2 % of its
* current, so it is 2.5 % wider than five times XM5.
XM5 sink sink vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16   ; IB/4 reference
XM6 yn sink vss vss sky130_fd_pr__nfet_01v8_lvt w=123 l=0.5 nf=10 ad=17.835 as=21.402 pd=125.9 ps=151.08   ; 5/4 IB, sparse for Vds at ss_cold
XM7 casp sink vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; IB/16

* cascode gates from replicas
* Each stack is a diode at the density of the cascodes over a replica of the
* mirror device that they protect, whose gate on the cascode bias puts it in
* triode. Its drop sets Vds of the protected devices and follows their
* threshold over the corners, which the old small diodes did not.
XM8 casn casn cnr vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98   ; XM21 at IB/16
XM35 cnr casn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; XM20 in triode
XM9 casp casp cpr vdd sky130_fd_pr__pfet_01v8_lvt w=5.3 l=0.5 ad=1.537 as=1.537 pd=11.18 ps=11.18   ; XM15 at IB/16
XM34 cpr casp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38   ; XM14 in triode

* input followers and X stage
* The loop NMOS sit in isolated p-wells with the body on the source. XM12 and
* XM13 run at equal gm/I at the loop current, so both halves of the X stage
* carry the same signal and the square terms of their laws cancel in the X
* current. That puts XM12 in moderate inversion and XM13 in weak inversion.
* L = 0.5 gives XM12 the least Vgs for its gm/I, which leaves XM2 its Vsd.
* The followers then carry IB/2 and 5/4 IB, and with XM10 dense and XM11
* sparse their gm/I stay close, which holds the X-to-Y offset against IB.
XM10 vdd y yn yn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; dense, short for little gate load on y
XM11 vss y yp yp sky130_fd_pr__pfet_01v8_lvt w=230 l=0.5 nf=23 ad=34.8 as=34.8 pd=246.96 ps=246.96   ; sparse, own well
XM12 top yp x x sky130_fd_pr__nfet_01v8_lvt w=27.6 l=0.5 nf=3 ad=5.336 as=5.336 pd=37.96 ps=37.96   ; near 3 uA/um, trimmed so that ss_cold and ff_cold share the THD margin at f0
XM13 bot yn x x sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28   ; own well on x, near 0.3 uA/um

* top mirror
* XM15 works near its saturation edge and XM17 and XM19 far above it, so
* their sources, and the drains of XM14, XM16 and XM18, differ by some 17 mV
* at tt. The sparse L = 0.35 mirror turns that into 4 to 6 % more current
* in the copies, which their widths take out.
XM14 top_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06   ; sparse, low Vsg leaves XM12 its Vds at ss_cold
XM15 top casp top_s vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48   ; wide for a low Vdsat at ff_hot
XM16 topz_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=92.4 l=0.35 nf=12 ad=13.398 as=15.631 pd=95.88 ps=111.86   ; Z+ copy of XM14, 3.75 % short
XM17 zp casp topz_s vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48   ; Z+ cascode, as XM15
XM18 topr_s top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45.6 l=0.35 nf=6 ad=6.612 as=8.816 pd=47.34 ps=63.12   ; half copy into the Z- sink, 5 % short
XM19 rn casp topr_s vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74   ; half of XM15

* bottom mirror
XM20 bot_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; sparse, low Vgs leaves XM13 its Vsd
XM21 bot casn bot_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XM22 botz_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; Z+ copy of XM20
XM23 zp casn botz_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; Z+ cascode, as XM21
XM24 botr_s bot vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; half copy into the Z- source
XM25 rp casn botr_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; half of XM21

* Z- sink, twice the half copy of the XM12 current
* XM28 is 2.5 % short of twice XM26, which takes out the Z- gain error that
* the cascodes' unequal drain voltages leave. Faster turn-round mirrors were
* tried and cost the DDCC loop its phase margin through qn, so these keep the
* first sizing.
XM26 rn_s rn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; as XM24
XM27 rn casn rn_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; as XM25
XM28 zn_ns rn vss vss sky130_fd_pr__nfet_01v8_lvt w=58.5 l=0.25 nf=6 ad=8.483 as=11.31 pd=60.24 ps=80.32
XM29 zn casn zn_ns vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; as XM21

* Z- source, twice the half copy of the XM13 current, at the densities of the
* top mirror so that one replica biases both. XM32 is 7 % short of twice XM30
* for the same reason as XM16.
XM30 rp_s rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32   ; as XM18
XM31 rp casp rp_s vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74   ; as XM19
XM32 zn_ps rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=89.4 l=0.35 nf=12 ad=12.963 as=15.1235 pd=92.88 ps=108.36
XM33 zn casp zn_ps vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48   ; twice XM31

.ends sasbiq_cccii
