# sasbiq

sasbiq is an electronically tunable continuous-time biquad for SKY130. From one high-impedance input it gives low-pass, band-pass and high-pass voltage outputs at the same time, with a pole frequency near 10 MHz. It is meant for the signal channel of an impedance or lock-in analyser, where one bias current (IB1) tunes f0 and a second one (IB2) sets Q. Band-pass f0 is read where the phase of bp against vin falls through zero. At low Q the band-pass peak lies above that point and moves further with IB2.

The circuit is the current-conveyor universal biquad of Siripongdee and Mekhum ("A Design of Electronically Tunable Voltage-mode Universal Filter with High Input Impedance", section II.C), rebuilt for one 1.8 V supply. A DDCC and two CCCIIs drive the grounded MIM capacitors C1 and C2 and the res_high_po resistors R1 and R2.

```
                        +--------------------------------------+
  vin ----------------->| Y1                                   |
  lp  --+-------------->| Y2          DDCC          X |--+-- x --[Ra]--+--[Rb]-- vcm
  qn  --|--+----------->| Y3                       xs |<-+ (joined     |
        |  |    bias -->| bias   Z- (vcm)   Z+ (bp)   |     in sasbiq) +----------> hp
        |  |            +-------------------------+---+
        |  |                                      |
        |  |                                      +--------+---------------> bp
        |  |                                      |        |   C1 to vss
        |  |                          +-----------v-+   +--v----------+
        |  |              bias_c1 --->| Y  CCCII1   |   | Y  CCCII2   |<--- bias_c2
        |  |                          | X = vcm     |   | X = vcm     |
        |  |                          | Z- = vcm    |   | Z+ = vdd    |
        |  |                          +--+----------+   +----------+--+
        +--|-----------------------------+ lp, C2 to vss           |
           +-------------------------------------------------------+ qn, R2 to vcm

  ib1, ib2 --> sasbiq_bias --> bias_c1 (IB1), bias_c2 (IB2), bias_ddcc (fixed, (vdd - Vgs)/R)
```

| output | transfer | at the default biases |
|---|---|---|
| hp | 0.85 s^2 / D | unity above f0 |
| bp | s/(C1 R1) / D | peak Rx2/R2 at f0 |
| lp | 1/(C1 C2 R1 Rx1) / D | unity at DC |

D = s^2 + s R2/(C1 R1 Rx2) + 1/(C1 C2 R1 Rx1), with R1 = Ra + Rb. The DDCC's X voltage is the high-pass output before the tap. The damping path through CCCII2 and the DDCC lags a few degrees at f0, and that lag acts on the high-pass response as a gain a little over 1, larger at high IB2, so hp is taken at Rb/(Ra + Rb) = 0.85 of x, which centres hp at 5 f0 between IB2 = 12.5 and 100 uA. C1 R1/(C2 Rx1) is near 4, so bp swings half as much at f0 as it would with C1 R1 = C2 Rx1, which holds low-pass and band-pass THD at f0 within row thd_f0 at 100 mVpp. At 200 mVpp and -40 C the DDCC's X output clamps. The CCCII X resistance Rx goes as about IB^-0.67 in this design (the plan assumed IB^-0.5), because its X stage runs near weak inversion, so f0 goes as about IB1^0.34. At tt the cccii bench reads Rx = 682 Ohm at 40 uA and 270 Ohm at 160 uA, and row f0_tuning reads 2.01 over the 8:1 range of IB1, both in the whole sign-off run of the tree f1875b7. Q spans about 0.47 to 2.25 over the IB2 range at IB1 = 80 uA (runs/q_ib2.csv, extracted core at tt).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vin | input | signal input, a gate only, biased at vdd/2 |
| vcm | input | mid-rail reference, vdd/2 through a source resistance (50 Ohm on the test board). The characteristics hold with vcm driven through at most 50 Ohm. A higher source resistance moves f0 and Q |
| ib1 | input | bias current into the pin from a source at vdd, 20 to 160 uA (default 80 uA), tunes f0. The pin sits at least 0.3 V below vdd |
| ib2 | input | bias current into the pin from a source at vdd, 12.5 to 100 uA (default 40 uA), sets Q. The pin sits at least 0.3 V below vdd |
| lp, bp, hp | output | low-pass, band-pass and high-pass outputs, each for a capacitive next-stage load of up to 0.5 pF (hp 0.25 pF). hp has a source resistance of about 205 Ohm (Ra parallel to Rb) well above f0, rising toward Rb (1.36 kOhm) near and below f0. lp and hp rest near vcm. bp rests above vcm by CCCII1's X-to-Y offset, which the cccii bench prints at IB = 80 uA as offset80_mv (X minus Y, so negative) |

The core has two more ports, x (the DDCC's X) and xs (its feedback gate), which sasbiq ties together.

## Blocks

| cell | file | contents |
|---|---|---|
| sasbiq | cells/sasbiq.spice | core and bias, with xs joined to x |
| sasbiq_core | cells/sasbiq_core.spice | DDCC, two CCCIIs, R1 as Ra and Rb with hp at their junction, R2, C1, C2. Its ports x and xs let the stability testbench break the DDCC loop inside the filter |
| sasbiq_ddcc | cells/sasbiq_ddcc.spice | class-AB DDCC: two degenerated NMOS input pairs with split tails, a folded cascode, a class-AB X follower and cascoded Z+ and Z- mirrors, Z- at 4/3 of the X current, every cascode gate from a replica of the device that it protects, and a 0.32 pF lead capacitor from X to Z+ |
| sasbiq_cccii | cells/sasbiq_cccii.spice | translinear class-AB CCCII, used twice, its loop NMOS in isolated p-wells with the body on the source, both halves of its X stage at equal gm/I so that they carry equal signal, and its cascode gates from replica stacks |
| sasbiq_bias | cells/sasbiq_bias.spice | low-voltage cascode inputs for ib1 and ib2, 1:1 copies to each CCCII, and the DDCC's own bias from a resistor reference, which does not follow IB1 |

Every cell is a hand-written SPICE subcircuit with drain and source areas on each MOS. The top level and the bias block carry an estimated wire capacitance on each net. The drawn cells (core, DDCC and CCCII) carry none, because an ideal capacitor fails LVS and the extraction of their layout gives the wiring. Every return current into vcm comes back through a Z- output or through R2, so the vcm pin carries no signal current to first order. The CCCIIs' Z- outputs lag their X currents, which leaves a residue in phase with x, so the DDCC's Z- is drawn at 4/3 of its X current to cancel it.

The DDCC's bias is the current of a res_high_po string with one NMOS diode across vdd, copied at 2:1 (about 20 uA at tt). It holds the DDCC's loop bandwidth and its pairs' range whatever IB1 is, so the DDCC stays at 10 f0 or more at IB1 = 20 uA. It needs no start-up circuit.

## Layout

The filter core is drawn by a Magic Tcl script from the kit's device generators, and every row is signed off on its extraction. The bias block and the top level stay schematic. `make layout` writes the GDS of the DDCC, the CCCII and the core into build/layout, one Magic session each. Nothing that Magic writes is committed.

| file | draws |
|---|---|
| layout/sasbiq_core.tcl | the core: placement, met4 and met5 wiring, the core's ports |
| layout/sasbiq_ddcc.tcl | the DDCC, eight rows with routing channels between them |
| layout/sasbiq_cccii.tcl | the CCCII, seven rows, placed twice |
| layout/sasbiq_passives.tcl | R1 and R2 as one row of res_high_po strips, C1 and C2 as one MIM array |
| layout/common.tcl | the few procs that every block uses |

![sasbiq_core layout](doc/img/sasbiq_core.png)

The core is 418.8 um by 412.1 um, or 0.173 mm2. Most of it is the array of 35.4 um MIM units (53,675 um2 with its dummy ring). The DDCC takes 25,456 um2 and each CCCII 7,294 um2. The three areas are the figures of signoff's LVS in the whole run of signoff/sasbiq_core.toml on the tree f1875b7. A compact core is later work.

The layout keeps the matching that the offset and f0 spread need:
- The DDCC's two input pairs are each split ABBA along one row with end dummies, every piece in its own p-well and its own n-well compartment inside one deep n-well, tapped to its source, so every piece sees its well wall 1.065 um from its gate on both sides. The fold sources XMF1/2 and the NMOS mirror XMNL1/2 are in common centroid with dummies, and the Z+ sensing copies are interdigitated.
- Each CCCII's loop reads XM10, XM12, XM13, XM11, so that the loop's two gate-source sums share a centroid. XM10 and XM12 sit in their own deep n-wells. The X-current copies and the Z- mirrors are split into equal units in common centroid with end dummies. x is a met3 plate over XM12 and XM13, joined to six met2 buses by via2 runs, and the core reaches its 5 um pin with a via array and a 2.5 um met4 drop, so the wiring adds 0.82 % to Rx (runs/cccii_rc.md, an RC extraction of the drawn CCCII alone).
- Rb and R2 are interdigitated in one row of strips with a dummy at each end, and the four short Ra units sit at the row's west end, next to the DDCC's x port. C1 and C2, eight units each, sit in common centroid in a 4 by 4 active array inside a ring of dummy units.

signoff/sasbiq.toml gives sasbiq_core its layout with `parasitics = "c"`, so every bench of the filter simulates the extracted core (capacitance only), and the ddcc block bench the DDCC's own extraction. It lists the DDCC and the CCCII beside the core and the bias block, so that their block benches and `--schematic` runs find their subcircuits. The cccii bench keeps the schematic CCCII, because it reads the operating points of named devices, which the extraction renumbers. The stability bench breaks the loop between x and xs, which stay separate nets of the drawn core.

signoff/sasbiq_core.toml judges the drawn cells alone: DRC in Magic and in the kit's KLayout deck, LVS of the DDCC, the CCCII and the core, the extraction, and the band-pass f0 of the extracted core (own row core_f0). Its planted fault, tests/faults/r1_unit_missing.patch, leaves one Rb unit out of the layout script, and LVS of the core must refuse it. doc/notes has one note for each block's layout and one for the core, with the problems met and their fixes.

## Model

sasbiq/model.py predicts f0, Q, the band-pass output noise and the error budget from block figures at one corner, with no transistor run. It solves the small-signal filter with the conveyors' gains and their phase at 10 MHz, the node capacitance and conductance that add to C1, C2 and R2, and the test board's loads, and reads f0 and Q from the band-pass response as the benches do. The source paper's equations are printed beside the result. Unit counts (8 and 8 MIM units, four Ra, four Rb and four R2 units) and the 1:1 bias copies are the design's, typed into the model, so a slip in a netlist shows as disagreement.

The figures come from the model's own block benches (benches/model_cccii.sp at six currents and three Y levels, benches/model_ddcc.sp with the bias block and R1 as load, benches/model_passives.sp with one unit of each passive), simulated on the sign-off netlist of the corner. `make params` runs them through the model bench at every locked corner and writes runs/params/CORNER.json with the tree and the command. `make model IB1=80u IB2=40u CORNER=ff` then prints, for example at ff_hot and from the records of the tree 5d5f497, the model's f0 = 11.19 MHz, Q = 0.95 and 161 uVrms of noise, with the noise of each block and each term's share of the f0 and Q spread over the corners (MIM capacitance 52 % and res_high_po sheet 36 % of the f0 spread). An unknown corner, a bias out of range or a missing or damaged record stops it with an error.

The model bench (bench model in signoff/sasbiq.toml) runs those block benches and the whole filter's AC at IB2 = 12.5, 40 and 100 uA on one netlist, and prints model.f0_error_pct, the worst f0 error of the three, for the row model_f0. In the whole sign-off run of the tree f1875b7 it read 0.38 % (ff_hot) to 1.51 % (ff_cold) against the extracted core, and in the schematic record of the same tree (runs/schematic_sasbiq.csv) 0.57 % (ff_cold) to 1.68 % (ff_hot). The model's Q is 3 to 14 % low at IB2 = 12.5 uA (runs/q_ib2.csv), because the drawn CCCII's extra lag is not in its schematic block bench (design note on the filter model against the transistors). Its planted fault, tests/faults/ib1_copy_half.patch, draws the bias block's IB1 copy into CCCII1 at half width. The filter's f0 falls while the model stays, and model_f0 reads 25.1 to 28.4 % over the corners in the same sign-off run, so the row fails.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must make its row fail.

| patch | slip | configuration | caught by |
|---|---|---|---|
| ddcc_bias_quarter.patch | the bias block's copy of the DDCC bias drawn at a quarter of its width | signoff/sasbiq.toml | row ddcc_bandwidth |
| ib1_copy_half.patch | the bias block's copy of IB1 into CCCII1 drawn at half its width | signoff/sasbiq.toml | row model_f0, because the model takes the design's 1:1 copy |
| r1_unit_missing.patch | one Rb unit of R1 left out of the layout script | signoff/sasbiq_core.toml | LVS of sasbiq_core |

## Results

The table below is written by `python3 -m sasbiq.results` from the last whole `signoff run signoff/sasbiq.toml`, which simulates the extracted core with the schematic bias block, and the ddcc bench the DDCC's own extraction (ext), and from the record of one `signoff sim --schematic` of the same benches (runs/schematic_sasbiq.csv, written by `make record_schematic`), which simulates every cell's schematic (sch). Each row is one row of the specification's locked limits, or one of our own rows from the design review, at each corner. The mismatch column holds the 30-sample statistic at tt. signoff labels every run that holds a schematic cell as a schematic one, so the table reads each run's netlist to tell ext from sch. cccii_headroom reads the operating points of the CCCII's named devices, which the extraction renumbers, so its bench runs the schematic CCCII in both. That run ended SIGNOFF OPEN with both of its planted faults caught, and it missed cccii_headroom and the two stretch rows. Rows not met are listed in signoff/pending with their reasons. The [datasheet](doc/datasheet.md) gives the same rows as minimum, typical and maximum, with the recorded sweeps and the model beside them. runs/extracted_blocks.md puts each block's shortest bench side by side on the schematic and on the extracted core at ss_cold and ff_hot.

<!-- results: written by python3 -m sasbiq.results -->
Figures of `signoff run signoff/sasbiq.toml` on the tree f1875b7, 2026-12-26. Beside them, where it ran, `signoff sim signoff/sasbiq.toml ac bandwidth bandwidth_default cccii ddcc model noise power qtune settle stab thd thd_f0 tune --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j 4 --out build/schematic` on the tree f1875b7 (runs/schematic_sasbiq.csv). sch marks a schematic simulation and ext an extracted layout (the core, or in the ddcc bench the DDCC alone), a miss is marked *missed*, and a blank cell gave no figure in that run.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch |
|---|---|---|---|---|---|---|---|
| f0_typical | 9 to 11 MHz | 9.483 ext<br>9.52 sch |  |  |  |  |  |
| passband | <= 1 dB | 0.1658 ext<br>0.3478 sch | 0.1881 ext<br>0.6899 sch | 0.06078 ext<br>0.5271 sch | 0.2042 ext<br>0.2259 sch | 0.21 ext<br>0.1352 sch |  |
| f0 | 7 to 13 MHz | 9.483 ext<br>9.52 sch | 7.83 ext<br>7.853 sch | 7.607 ext<br>7.612 sch | 11.96 ext<br>12.07 sch | 11.23 ext<br>11.31 sch |  |
| f0_tuning | >= 1.5 | 2.012 ext<br>2.008 sch | 2.053 ext<br>2.058 sch | 1.924 ext<br>1.923 sch | 2.147 ext<br>2.14 sch | 2.012 ext<br>2.002 sch |  |
| q_tuning | >= 2.2 | 4.822 ext<br>4.202 sch | 5.274 ext<br>4.685 sch | 4.475 ext<br>3.989 sch | 5.747 ext<br>4.823 sch | 5.661 ext<br>4.585 sch |  |
| q_tuning_f0 | <= 5 % | 0.3779 ext<br>0.4917 sch | 0.3816 ext<br>0.4758 sch | 0.496 ext<br>0.4658 sch | 0.1757 ext<br>0.3678 sch | 0.7866 ext<br>0.5742 sch |  |
| thd | <= -40 dB | -68.28 ext<br>-68.32 sch | -60.85 ext<br>-60.76 sch | -61.21 ext<br>-61.02 sch | -75.27 ext<br>-75.65 sch | -74.66 ext<br>-74.93 sch |  |
| noise | <= 400 uV | 131.2 ext<br>127 sch | 103.8 ext<br>100.9 sch | 129.9 ext<br>126 sch | 130.8 ext<br>126.2 sch | 166.5 ext<br>160 sch |  |
| power | <= 3.3 mW | 3.206 ext<br>3.204 sch |  |  |  |  |  |
| stability | >= 45 deg | 57.2 ext<br>55.31 sch | 60.07 ext<br>61.18 sch | 57.18 ext<br>57.31 sch | 58.02 ext<br>53.34 sch | 60.1 ext<br>54.35 sch |  |
| model_f0 | <= 5 % | 1.491 ext<br>1.036 sch | 1.378 ext<br>1.327 sch | 1.258 ext<br>1.57 sch | 1.511 ext<br>0.573 sch | 0.3822 ext<br>1.682 sch |  |
| lp_offset (stretch) | -30 to 30 mV |  |  |  |  |  | -57.83 / 46.44 ext, *missed* |
| f0_sigma (stretch) | <= 0.02 |  |  |  |  |  | 0.02615 ext, *missed* |
| return_balance | <= -40 dB | -47.77 ext<br>-46.69 sch | -48.8 ext<br>-47.28 sch | -51.05 ext<br>-49.56 sch | -44.56 ext<br>-43.73 sch | -42.69 ext<br>-42.72 sch |  |
| cccii_headroom | >= 50 mV | 8.674 sch, *missed*<br>8.674 sch, *missed* | 23.19 sch, *missed*<br>23.19 sch, *missed* | 0.6026 sch, *missed*<br>0.6026 sch, *missed* | 20.45 sch, *missed*<br>20.45 sch, *missed* | -188.8 sch, *missed*<br>-188.8 sch, *missed* |  |
| ddcc_bandwidth | >= 10 | 14.37 ext<br>22.13 sch | 14.09 ext<br>20.81 sch | 13.91 ext<br>20.87 sch | 15.22 ext<br>23.94 sch | 13.07 ext<br>20.68 sch |  |
| ddcc_bandwidth_default | >= 15 | 17.93 ext<br>27.58 sch | 17.3 ext<br>25.57 sch | 16.76 ext<br>25.14 sch | 19.61 ext<br>30.77 sch | 16.33 ext<br>25.76 sch |  |
| ib1_headroom | >= 300 mV | 1150 ext<br>1150 sch | 1016 ext<br>1016 sch | 1046 ext<br>1046 sch | 1243 ext<br>1243 sch | 1280 ext<br>1280 sch |  |
| ib2_headroom | >= 300 mV | 1192 ext<br>1192 sch | 1052 ext<br>1052 sch | 1099 ext<br>1099 sch | 1277 ext<br>1277 sch | 1326 ext<br>1326 sch |  |
| settle | <= 1 mV | 7.762e-05 ext<br>4.851e-05 sch | 8.748e-05 ext<br>0.0001504 sch | 5.858e-05 ext<br>1.694e-05 sch | 4.148e-05 ext<br>3.724e-05 sch | 4.946e-05 ext<br>5.362e-05 sch |  |
| thd_f0 | <= -40 dB | -48.98 ext<br>-47.28 sch | -42.24 ext<br>-41.97 sch | -51 ext<br>-48.99 sch | -43.44 ext<br>-43.49 sch | -43.51 ext<br>-45.26 sch |  |
| passband_q | <= 1 dB | 0.4576 / 0.09535 ext<br>0.5003 / 0.7608 sch | 0.6026 / 0.4588 ext<br>0.7086 / 1.206 sch, *missed* | 0.4924 / 0.2097 ext<br>0.5925 / 1.013 sch, *missed* | 0.5149 / 0.279 ext<br>0.4925 / 0.5389 sch | 0.7819 / 0.7857 ext<br>0.689 / 0.09216 sch |  |
| ddcc_headroom | >= 50 mV | 103.7 ext<br>97.79 sch | 81.34 ext<br>77.16 sch | 81.79 ext<br>81.43 sch | 107.4 ext<br>108 sch | 64.14 ext<br>64.23 sch |  |
<!-- end of results -->

## Getting started

On a fresh machine with the SKY130 PDK under $PDK_ROOT, ngspice, Magic and signoff, the first command installs the Python packages into a virtual environment, draws the core (make layout, about 30 s) and prints f0, Q and the passband gains of the extracted core at the default biases, each held to its rows. Like `signoff sim`, it exits with 1 while a row at that point is missed. The second runs the tests of the measurement code.

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && PATH=$PWD/.venv/bin:$PATH make ac
    PATH=$PWD/.venv/bin:$PATH make test

The other daily commands are `make thd AMP=0.2 FREQ=1e6`, `make model IB1=80u IB2=40u CORNER=ff` (f0, Q, noise and error budget from the model, with no transistor run), `make params` (the model's block parameters at every corner, into runs/params, about 3 minutes), `make ac IB1=80u IB2=40u CORNER=ss VDD=1.71 TEMP=-40` (CORNER=ss or ff picks the locked cold or hot corner from TEMP), one target per bench (thd_f0, tune, qtune, noise, power, stab, bandwidth, bandwidth_default, settle, offset, cccii, ddcc) and `make signoff`, which runs the whole sign-off on both configurations. Every simulation target draws the layout first when a layout script is newer than its GDS. `make layout_plot` remakes doc/img/sasbiq_core.png from the GDS with KLayout's Python module ($PYTHON_EXE). `make datasheet` writes the datasheet, [doc/datasheet.md](doc/datasheet.md), and its plots from the records in runs/ alone, `make record_signoff` copies the figures of the last whole `make signoff` into the two records that it reads (runs/signoff_sasbiq.csv and runs/signoff_sasbiq_core.csv), and `make record_schematic` runs every bench that a row reads on every cell's schematic at the five corners into runs/schematic_sasbiq.csv, the sch column of the results table. Runs outside CI are `python3 runs/extracted_blocks.py -j 4` (each block's shortest bench on the schematic and on the extracted core at ss_cold and ff_hot, into runs/extracted_blocks.md), `make crossings` (each block's shortest bench and settle at the crossing corners, into runs/crossings.md), `make mismatch_split` (the stretch rows split by device, into runs/mismatch_split.md) `python3 runs/supply_budget.py tt ss_cold ff_hot` (supply current by branch, into runs/supply_budget.md), `python3 runs/cccii_rc.py` (Rx of an RC extraction of the drawn CCCII alone against its schematic, into runs/cccii_rc.md) and `python3 runs/cccii_zlag.py tt ff_hot` (the CCCII's Y-to-Z- transfer over IB on the schematic and the drawn cell, into runs/cccii_zlag.md).

`make sweeps` runs the longer sweeps of the extracted core, one `signoff sim` at a time at -j 3 (about 45 minutes, 30 of them the mismatch run), and writes one record in runs/ for each. runs/responses.csv holds the lp, bp and hp gains from 100 kHz to 1 GHz at every locked corner, runs/f0_ib1.csv and runs/q_ib2.csv hold f0 and Q over the IB1 and IB2 ranges at every locked corner beside the model's, runs/thd_amplitude.csv holds the lp, bp and hp THD from 50 to 400 mVpp at 1 MHz and at the tt f0, runs/noise_spectrum.csv holds the band-pass noise density at every locked corner beside the model's, and runs/mismatch_tt.csv holds f0 and the low-pass offset of 200 fixed-seed mismatch samples at tt. Each record has its own target as well (make sweep_responses, sweep_f0, sweep_q, sweep_thd, sweep_noise and sweep_mismatch), and `python3 runs/sweeps.py model` fills in the model columns of the three records that have them without running the transistors again.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/sasbiq.toml` runs every bench at every corner and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending |
| ngspice | all circuit simulation, with the PDK's combined models as signoff supplies them |
| Python 3 with numpy, scipy, spicelib and matplotlib | the sasbiq package reads the raw files, computes the figures, holds the model and draws the datasheet's plots (matplotlib). spicelib, a maintained reader, parses ngspice's raw files, and sasbiq/raw.py adds the strict checks of header, byte count and finite data that spicelib leaves out |
| pytest | tests of the measurement code and the model |
| Magic | draws the core from the kit's device generators (make layout), and extracts it under signoff |
| netgen, KLayout | LVS and the kit's DRC deck, both run by signoff. KLayout's Python module also plots the layout |

CI (.ci/run) installs what is missing, builds a virtual environment from requirements.txt, runs `make test`, draws the core with `make layout`, prints signoff/pending and runs `signoff run` on every configuration in signoff/. It fails on SIGNOFF FAIL or ERROR.

## Files

    cells/        one subcircuit a file
    benches/      ngspice decks, one per figure group, and the shared fixture
    layout/       Magic Tcl scripts of the core and its blocks, and the plot script
    sasbiq/       raw reading, measurement, the model and its bench
    tests/        pytest, cases/ (own inputs), fixtures/ (outside data), faults/ (patches)
    signoff/      sasbiq.toml, sasbiq_core.toml (the drawn cells), the locked sasbiq.limits.toml, pending
    runs/         scripts for runs outside CI and the records they write, each naming its command and tree; params/ holds the model's block parameters
    doc/          datasheet, design review, supply budget, design notes and the plots
