* sasbiq class-AB DDCC

.subckt sasbiq_ddcc vdd vss y1 y2 y3 x xs zp zn bias

* bias pin and sources
XMB0 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; 20 uA from the bias block, 1.25 uA/um
XMB1 nb bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 10 uA into the NMOS reference
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 1 uA/um, sets every NMOS source

* cascode biases
* The fold cascodes sit on a resistor drop over a replica of the cascode. The
* current-sensing cascodes take their gates from a low-voltage cascode cell:
* a replica of the device that they protect, held in triode by the cascode
* replica's gate, under a diode replica of the cascode. Its drain voltage
* follows the protected device's saturation voltage over the corners, where
* a fixed drop did not fit both ss_cold and ff_hot.
XMB3 pcas nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 5 uA
XMB4 pcas pcas rpc vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; replica of MPC1 at its density
XRPC vdd rpc vss sky130_fd_pr__res_high_po w=1.41 l=240   ; 0.28 V, leaves MPC2 room above node a at ff_hot
XMB5 ncas bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 5 uA
XMB6 ncas ncas trl vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; replica of MNC1 at its density
XMB12A trl ncas trl1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; MNL1 replica, two in series for W/L
XMB12B trl1 ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB7 pcz nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 5 uA
XMB8 pcz pcz trp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16   ; two fingers of PC1, at its density
XMB11 trp pcz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; P1 replica, centres P1 and PC1 at ff_hot
XMB9 ncz bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 5 uA
XMB10 ncz ncz trn vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08   ; replica of NC1 at its density
XMB13A trn ncz trn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; N1 replica, four in series for W/L
XMB13B trn1 ncz trn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB13C trn2 ncz trn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB13D trn3 ncz vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* Z+ lead
* The 0.7 um sensing mirror lags 1.4 degrees more at 10 MHz than the first
* release's, which raised Q at low IB2 by about 10 %. XCFF feeds Z+ a
* current that leads the X current, about jwC x directly and once more
* through the copy. At 0.32 pF it also takes part of the damping path's lag
* out of the loop, which flattens hp at 5 f0 at IB2 = 100 uA, and Q at
* IB2 = 12.5 uA sits a few percent under the first release's. It is sized
* for R1 as drawn in the core.
XCFF x zp sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5   ; top plate on X, about 0.32 pF

* class-AB input followers
XMT gn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32   ; 60 uA into gn
XM3 vss a gn gn sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 nf=2 ad=3.2625 as=6.525 pd=23.08 ps=46.16   ; own well on gn, with XM4 sets 57 uA in MN and MP
XM4 vdd a gp gp sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16   ; own p-well on gp, short like MN
XMS gp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; 60 uA from gp

* X followers
XMN pd gn x x sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   ; own p-well on x, short for a light gn node
XMP nd gp x x sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74   ; own n-well on x

* output current sensing, low-voltage cascode diodes
* The copies' cascodes run at twice the density of PC1 and PC2. PC1 sees
* about 0.2 V and the copies' cascodes 0.5 V or more, which at L = 0.35
* lowers their Vsg, and at equal densities every copy read up to 2 % high,
* most at ff_hot. Twice the density leaves the Z gains 1 to 2 % low and
* flat over the corners.
XP1 ps1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.7 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.32   ; long for threshold at ff_hot, wide for room at ss_cold
XPC1 pd pcz ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54   ; short and sparse, for a low saturation voltage
XN1 ns1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; short for a fast sensing node, wide for the X current limit
XNC1 nd ncz ns1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; long against barrier lowering in the copies

* Z+ copies
XPZP pz1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.7 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.32   ; 1:1 with P1
XPCZP zp pcz pz1 vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06   ; half the width of PC1, see above
XNZP nz1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   ; 1:1 with N1
XNCZP zp ncz nz1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   ; as NC1

* inverting mirrors for Z-
XPZI pz2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.7 nf=3 ad=8.12 as=8.12 pd=57.16 ps=57.16   ; half current
XPCZI nd2 pcz pz2 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32   ; as PCZP
XN2 ns2 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16   ; half of N1
XNC2 nd2 ncz ns2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; as NC1
XNZI nz2 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16   ; half current
XNCZI pd2 ncz nz2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; as NC1
XP2 ps2 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.7 nf=3 ad=8.12 as=8.12 pd=57.16 ps=57.16   ; half of P1
XPC2 pd2 pcz ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06   ; as PC1

* Z- copies
* Z- is drawn at 4/3 of the X current. Both CCCIIs return their X current
* through a Z- that lags, which leaves a residue into vcm in phase with hp, and
* the extra third cancels it at f0.
XPZN pz3 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.7 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9   ; 4/3 of P1, see above
XPCZN zn pcz pz3 vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22   ; 4/3 of PCZP
XNZN nz3 nd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   ; 4/3 of N1
XNCZN zn ncz nz3 vss sky130_fd_pr__nfet_01v8_lvt w=26.67 l=1 nf=2 ad=3.867 as=7.733 pd=27.25 ps=54.49   ; 4/3 of NC1

.ends sasbiq_ddcc
