* sasbiq class-AB DDCC

.subckt sasbiq_ddcc vdd vss y1 y2 y3 x xs zp zn bias

* bias pin and reference branches
XMB0 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22   ; low density keeps the gn source saturated at ss_cold
XMB1 nb bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; IB1/8 into the NMOS reference
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 0.5 uA/um
XMB3 nc bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; IB1/8
XMB4 nc nc nc1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; two diodes put the pair cascodes near 1.4 V
XMB5 nc1 nc1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; same as MB4
XMB6 ncz bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; IB1/8
XMB7 ncz ncz vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; dense diode, NMOS mirror drains near 0.3 V
XMB8A rc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; runs in triode, its drop sets the ML1 drain voltage
XMB8 pc pc rc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; replica of MP1 at its current density
XMB9 pc nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; IB1/8
XMB10A rz pcz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; runs in triode, its drop sets the P1 drain voltage
XMB10 pcz pcz rz vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; replica of PC1 at its current density
XMB11 pcz nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; IB1/8

* input pairs and tails
XMTA ta nb vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74   ; IB1/2 a pair
XMTB tb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74   ; IB1/2 a pair
XM1A d1 y1 ta vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; gm against linear range and tail headroom
XM2A d2 y2 ta vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matched to M1A
XM1B d1 y3 tb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matched to M1A
XM2B d2 xs tb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matched to M1A

* cascoded mirror load
XMC1 e1 nc d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 2 uA/um
XMC2 a nc d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 2 uA/um
XMP1 e1 pc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; long for loop gain, narrow for a fast diode loop
XMP2 a pc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; matched to MP1
XML1 f1 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 2 uA/um, small gate load for a fast mirror pole
XML2 f2 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; matched to ML1

* compensation
XCC a vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9   ; sets the crossover, 49 degrees at ff_cold and 160 uA

* gate drive and class-AB battery
XMT gn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32   ; short for little load on gn, about 100 uA at 80 uA and tt
XM3 vss a gn gn sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; own well against body effect, shifts a into the cascode range
XMDN gn gn m vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; half of MN
XMDP gp gp m m sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16   ; half of MP
XMS gp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; IB1/4 sets the idle current

* X followers
XMN pd gn x vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   ; idle IB1/2, wide and short for gn headroom and low gate load
XMP nd gp x x sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74   ; own well on x, a well at vdd leaves gp near vss at ss_cold

* output current sensing, low-voltage cascode diodes
XP1 ps1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74   ; wide for MN drain headroom
XPC1 pd pcz ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; low-voltage cascode on its own bias pcz
XN1 ns1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; 1 uA/um keeps the MP drain near 0.5 V
XNC1 nd ncz ns1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; low-voltage cascode like PC1

* Z+ copies
XPZP pz1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74   ; 1:1 with P1
XPCZP zp pcz pz1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; as PC1
XNZP nz1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; 1:1 with N1
XNCZP zp ncz nz1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; as NC1

* inverting mirrors for Z-
XPZI pz2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; half-current inverting branch
XPCZI nd2 pcz pz2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; as PC1
XN2 ns2 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; half of N1 at half current
XNC2 nd2 ncz ns2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; as NC1
XNZI nz2 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; half-current inverting branch
XNCZI pd2 ncz nz2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; as NC1
XP2 ps2 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; half of P1 at half current
XPC2 pd2 pcz ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; as PC1

* Z- copies
XPZN pz3 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74   ; back to full scale
XPCZN zn pcz pz3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; as PC1
XNZN nz3 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   ; back to full scale
XNCZN zn ncz nz3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; as NC1

* wire estimates, with the own wells of MP on x, MDP on m and M3 on gn
Cw_bias bias vss 30f
Cw_nb nb vss 15f
Cw_nc nc vss 5f
Cw_nc1 nc1 vss 2f
Cw_ncz ncz vss 10f
Cw_pc pc vss 10f
Cw_pcz pcz vss 10f
Cw_rc rc vss 3f
Cw_rz rz vss 3f
Cw_y1 y1 vss 5f
Cw_y2 y2 vss 5f
Cw_y3 y3 vss 5f
Cw_xs xs vss 5f
Cw_ta ta vss 3f
Cw_tb tb vss 3f
Cw_d1 d1 vss 3f
Cw_d2 d2 vss 3f
Cw_e1 e1 vss 5f
Cw_f1 f1 vss 3f
Cw_f2 f2 vss 3f
Cw_a a vss 5f
Cw_gn gn vss 12f
Cw_m m vss 8f
Cw_gp gp vss 8f
Cw_pd pd vss 10f
Cw_nd nd vss 8f
Cw_pd2 pd2 vss 8f
Cw_nd2 nd2 vss 8f
Cw_ps1 ps1 vss 3f
Cw_ps2 ps2 vss 3f
Cw_ns1 ns1 vss 3f
Cw_ns2 ns2 vss 3f
Cw_pz1 pz1 vss 3f
Cw_nz1 nz1 vss 3f
Cw_pz2 pz2 vss 3f
Cw_nz2 nz2 vss 3f
Cw_pz3 pz3 vss 3f
Cw_nz3 nz3 vss 3f
Cw_zp zp vss 10f
Cw_zn zn vss 10f
Cw_x x vss 30f

.ends sasbiq_ddcc
