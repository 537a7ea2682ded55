* sasbiq class-AB DDCC

.subckt sasbiq_ddcc vdd vss y1 y2 y3 x xs zp zn bias

* bias pin and sources
XMB0 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; 20 uA from the bias block
XMB1 nb bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode biases, each a replica over a resistor drop
XMB3 pcas nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB4 pcas pcas rpc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRPC vdd rpc vss sky130_fd_pr__res_high_po w=1.41 l=129   ; 0.3 V for MF1 and MF2
XMB5 ncas bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB6 ncas ncas rnc vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; replica of MNC1
XRNC rnc vss vss sky130_fd_pr__res_high_po w=1.41 l=64   ; 0.15 V for MNL1 and MNL2
XMB7 pcz nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB8 pcz pcz rpz vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPZ vdd rpz vss sky130_fd_pr__res_high_po w=1.41 l=51   ; 0.12 V for P1 and its copies
XMB9 ncz bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB10 ncz ncz rnz vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNZ rnz vss vss sky130_fd_pr__res_high_po w=1.41 l=51   ; 0.12 V for N1 and its copies

* input pairs, split tails and degeneration
XMTA1 sa1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=1 nf=5 ad=4.06 as=8.12 pd=29.16 ps=58.32
XMTA2 sa2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=1 nf=5 ad=4.06 as=8.12 pd=29.16 ps=58.32
XMTB1 sb1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=1 nf=5 ad=4.06 as=8.12 pd=29.16 ps=58.32
XMTB2 sb2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=1 nf=5 ad=4.06 as=8.12 pd=29.16 ps=58.32
XM1A d1 y1 sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; own p-well on the source for headroom at ss_cold
XM2A d2 y2 sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM1B d1 y3 sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2B d2 xs sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRSA sa1 sa2 vss sky130_fd_pr__res_high_po w=1.41 l=26.1   ; 6.3 kOhm
XRSB sb1 sb2 vss sky130_fd_pr__res_high_po w=1.41 l=26.1

* folded cascode
XMF1 d1 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9
XMF2 d2 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9
XMPC1 e1 pcas d1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMPC2 a pcas d2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMNC1 e1 ncas g1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNC2 a ncas g2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNL1 g1 e1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNL2 g2 e1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* compensation
XCC a cz sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* class-AB input followers
XMT gn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XM3 vss a gn gn sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 nf=4 ad=6.525 as=9.787 pd=46.16 ps=69.24
XM4 vdd a gp gp sky130_fd_pr__nfet_01v8_lvt w=48 l=0.18 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XMS gp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* X followers
XMN pd gn x x sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMP nd gp x x sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74   ; own n-well on x

* output current sensing, low-voltage cascode diodes
XP1 ps1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XPC1 pd pcz ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XN1 ns1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNC1 nd ncz ns1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Z+ copies
XPZP pz1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XPCZP zp pcz pz1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XNZP nz1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNCZP zp ncz nz1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* inverting mirrors for Z-
XPZI pz2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XPCZI nd2 pcz pz2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XN2 ns2 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC2 nd2 ncz ns2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNZI nz2 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCZI pd2 ncz nz2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 ps2 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XPC2 pd2 pcz ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Z- copies
XPZN pz3 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XPCZN zn pcz pz3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XNZN nz3 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNCZN zn ncz nz3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* wire estimates, with the own wells of the pair, MN, MDN, MP, MDP and M3
Cw_bias bias vss 20f
Cw_nb nb vss 15f
Cw_pcas pcas vss 5f
Cw_ncas ncas vss 5f
Cw_pcz pcz vss 10f
Cw_ncz ncz vss 10f
Cw_rpc rpc vss 3f
Cw_rnc rnc vss 3f
Cw_rpz rpz vss 3f
Cw_rnz rnz vss 3f
Cw_y1 y1 vss 5f
Cw_y2 y2 vss 5f
Cw_y3 y3 vss 5f
Cw_xs xs vss 5f
Cw_sa1 sa1 vss 10f
Cw_sa2 sa2 vss 10f
Cw_sb1 sb1 vss 10f
Cw_sb2 sb2 vss 10f
Cw_d1 d1 vss 5f
Cw_d2 d2 vss 5f
Cw_e1 e1 vss 5f
Cw_g1 g1 vss 3f
Cw_g2 g2 vss 3f
Cw_a a vss 5f
Cw_gn gn vss 15f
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
Cw_x x vss 50f

XRZ cz vss vss sky130_fd_pr__res_high_po w=1.41 l=51
.ends sasbiq_ddcc
