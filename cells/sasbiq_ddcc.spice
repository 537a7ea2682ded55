* sasbiq class-AB DDCC

.subckt sasbiq_ddcc vdd vss y1 y2 y3 x xs zp zn bias

* bias pin and sources
XMB0 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; 20 uA from the bias block, 1.25 uA/um
XMB1 nb bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 10 uA into the NMOS reference
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 1 uA/um, sets every NMOS source

* cascode biases, each a replica over a resistor drop
* The replica branches run at 5 uA, half of the first sizing, at the same
* densities, so every cascode gate stays where it was and 20 uA are saved.
XMB3 pcas nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 5 uA
XMB4 pcas pcas rpc vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; replica of MPC1 at its density
XRPC vdd rpc vss sky130_fd_pr__res_high_po w=1.41 l=259.2   ; 0.3 V, keeps MF1 and MF2 saturated
XMB5 ncas bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 5 uA
XMB6 ncas ncas rnc vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; replica of MNC1 at its density
XRNC rnc vss vss sky130_fd_pr__res_high_po w=1.41 l=129.2   ; 0.15 V for MNL1 and MNL2
XMB7 pcz nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 5 uA
XMB8 pcz pcz rpz vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; L as the Z cascodes, denser than PC1
XRPZ vdd rpz vss sky130_fd_pr__res_high_po w=1.41 l=171.2   ; 0.2 V, sets the X current limit
XMB9 ncz bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 5 uA
XMB10 ncz ncz rnz vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; L as the Z cascodes, denser than NC1
XRNZ rnz vss vss sky130_fd_pr__res_high_po w=1.41 l=171.2   ; 0.2 V, as XRPZ

* input pairs, split tails and degeneration
* Pair B runs 1.2 times the current of pair A, with XRSB longer to match the
* two Gm. In overload pair A then runs out of current first, and pair B keeps
* the damping input y3 in control instead of leaving node a to a rail.
XMTA1 sa1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 nf=5 ad=5.22 as=10.44 pd=37.16 ps=74.32   ; 45 uA, low density for 0.1 V at ss_cold
XMTA2 sa2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 nf=5 ad=5.22 as=10.44 pd=37.16 ps=74.32   ; as XMTA1
XMTB1 sb1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=1 nf=5 ad=9.396 as=9.396 pd=66.54 ps=66.54   ; 1.2 times XMTA1
XMTB2 sb2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=1 nf=5 ad=9.396 as=9.396 pd=66.54 ps=66.54   ; as XMTB1
XM1A d1 y1 sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; own p-well on the source for headroom at ss_cold
XM2A d2 y2 sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; as XM1A
XM1B d1 y3 sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.5 nf=2 ad=2.784 as=5.568 pd=19.78 ps=39.56   ; XM1A at its density
XM2B d2 xs sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.5 nf=2 ad=2.784 as=5.568 pd=19.78 ps=39.56   ; as XM1B
XRSA sa1 sa2 vss sky130_fd_pr__res_high_po w=1.41 l=26.1   ; 6.3 kOhm, I_T Rs near 0.28 V at tt
XRSB sb1 sb2 vss sky130_fd_pr__res_high_po w=1.41 l=28.55   ; 6.9 kOhm, Gm of pair A at the higher current

* folded cascode
XMF1 d1 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=136 l=1 nf=8 ad=19.72 as=24.65 pd=138.32 ps=172.9   ; both pairs and 60 uA of fold
XMF2 d2 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=136 l=1 nf=8 ad=19.72 as=24.65 pd=138.32 ps=172.9   ; as XMF1
XMPC1 e1 pcas d1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   ; wide for a fast fold node
XMPC2 a pcas d2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   ; as XMPC1
XMNC1 e1 ncas g1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; 3.5 uA/um
XMNC2 a ncas g2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; as XMNC1
XMNL1 g1 e1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; short for a fast mirror pole
XMNL2 g2 e1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; as XMNL1

* compensation
XCC a cz sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5   ; zero near 400 MHz with XRZ, never on X
XRZ cz vss vss sky130_fd_pr__res_high_po w=1.41 l=38   ; 9 kOhm

* class-AB input followers
XMT gn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32   ; 60 uA into gn
XM3 vss a gn gn sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 nf=2 ad=3.2625 as=6.525 pd=23.08 ps=46.16   ; own well on gn, with XM4 sets 57 uA in MN and MP
XM4 vdd a gp gp sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16   ; own p-well on gp, short like MN
XMS gp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; 60 uA from gp

* X followers
XMN pd gn x x sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; own p-well on x, short for a light gn node
XMP nd gp x x sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74   ; own n-well on x

* output current sensing, low-voltage cascode diodes
XP1 ps1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.35 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32   ; short for a fast sensing node, wide for the X current limit
XPC1 pd pcz ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; long against barrier lowering in the copies
XN1 ns1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; as XP1
XNC1 nd ncz ns1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; as XPC1

* Z+ copies
XPZP pz1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.35 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32   ; 1:1 with P1
XPCZP zp pcz pz1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; as PC1
XNZP nz1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; 1:1 with N1
XNCZP zp ncz nz1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; as NC1

* inverting mirrors for Z-
XPZI pz2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16   ; half current
XPCZI nd2 pcz pz2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; as PC1
XN2 ns2 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16   ; half of N1
XNC2 nd2 ncz ns2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; as NC1
XNZI nz2 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16   ; half current
XNCZI pd2 ncz nz2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; as NC1
XP2 ps2 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16   ; half of P1
XPC2 pd2 pcz ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; as PC1

* Z- copies
* Z- is drawn at 4/3 of the X current. Both CCCIIs return their X current
* through a Z- that lags, which leaves a residue into vcm in phase with hp, and
* the extra third cancels it at f0.
XPZN pz3 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9   ; 4/3 of P1, see above
XPCZN zn pcz pz3 vdd sky130_fd_pr__pfet_01v8_lvt w=53.33 l=1 nf=4 ad=7.733 as=11.6 pd=54.49 ps=81.74   ; 4/3 of PC1
XNZN nz3 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; 4/3 of N1
XNCZN zn ncz nz3 vss sky130_fd_pr__nfet_01v8_lvt w=26.67 l=1 nf=2 ad=3.867 as=7.733 pd=27.25 ps=54.49   ; 4/3 of NC1

.ends sasbiq_ddcc
