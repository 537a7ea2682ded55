Design review
=============

The review of the plan found the faults DR1 to DR8, and a later reading of it the case headed "Wire capacitance after layout". The first transistor cut was then reviewed as netlists and waveforms (R1 to R7), the revised plan was read once more (V1 to V5), and each change made after that to reach the rows was reviewed by nodal algebra before it was kept (T1 to T3). The first release was then reviewed as netlists, benches, layout and records (S1 to S9), and the plan of the second release once more (P1 to P5). Before the corners were closed each block's shortest bench and the settle bench ran once at four crossing corners (runs/crossings.md). Every row read there that binds at every corner held, except cccii_headroom and the settle burst at the slow crossing corner with low passives, which are listed in signoff/pending. Each row gives the case that fails, how serious it is, the fix or the reason for none, and the bench or row that covers it.

Unless a row says otherwise, each figure comes from the whole ``signoff run signoff/sasbiq.toml`` on commit e98f309, simulated on the schematic netlists at the five locked corners. No layout is drawn yet, so no figure here comes from an extracted netlist. Rows not met are in signoff/pending. The core has since been drawn, and the whole run on the tree 4b7b15e simulated its extraction. Where a row below names an extracted figure it comes from that run, and the README's results table gives every row on both netlists.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 14 24

   * - fault
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure of the run
   * - DR1
     - Conveyor X currents returned through the 50 Ohm mid-rail source move f0 with IB2, lift HP at 5 f0 and put 50 Ohm in series with Rx1.
     - serious
     - Balanced returns: DDCC Z- and CCCII1 Z- go to vcm, CCCII2 returns through R2 and its Z+ goes to vdd. The CCCIIs' Z- outputs lag, so the DDCC's Z- is drawn at 4/3 of its X current to cancel their residue (T3).
     - ac (vcm_db, own row return_balance), qtune (row q_tuning_f0)
     - vcm_db -43.6 dB (ff_hot) to -53.2 dB (ss_hot) against -40: met. f0 shift over IB2 0.97 to 2.42 %: met. The first cut read -26.2 to -37.9 dB and 13.6 % at ff_hot.
   * - DR2
     - The DDCC's Z copies the current of every capacitance on X, which damps the band-pass integrator and lowers the Q ratio.
     - serious
     - X carries Ra of the tapped R1, the xs gate and 60 fF of wiring; hp behind Ra carries Rb, the 0.25 pF next-stage load and 60 fF. The DDCC is compensated at an inner node, never at X.
     - qtune (row q_tuning), stab
     - Q ratio 7.1 (ss_hot) to 9.2 (ff_cold) against 2.2: met.
   * - DR3
     - The planned f0 centre missed 7 MHz at ss_hot once the kit's resistor temperature coefficient and MIM edge growth were counted.
     - serious
     - C1 and C2 are scaled together from simulated corner values after each re-sizing, with 36.8 um MIM units. With the CCCII loop bodies on their sources the extremes are ss_cold and ff_cold.
     - ac at all five corners (rows f0, f0_typical)
     - f0 9.54 MHz at tt, 7.70 (ss_cold) to 11.67 MHz (ff_cold) against 7 to 13 and the 7.35 to 12.4 MHz kept for layout and mismatch: met.
   * - DR4
     - A mixed translinear loop's X-to-Y offset parks bp off mid-rail, and at ss_cold and IB = 160 uA the loop sink and the X follower fall out of saturation.
     - serious
     - Both stacks are checked with bp at its offset level, and every loop device keeps 50 mV over saturation at 160 uA.
     - cccii bench (spare_mv, own row cccii_headroom; offset_mv), tune (row f0_tuning)
     - spare_mv 61.6 mV at ss_cold (up to 205 mV at ff_hot): met. offset_mv at 160 uA -51 mV (ss_cold) to -352 mV (ff_hot). f0 ratio 2.23 to 2.47: met.
   * - DR5
     - The DDCC bandwidth grows faster with IB1 than f0 does, so a DDCC sized at the default bias is too slow at IB1 = 20 uA.
     - serious
     - The DDCC runs on its own bias, which does not follow IB1 (R1). Its loop is measured inside the filter (R2).
     - stab (row stability), bandwidth (own row ddcc_bandwidth), bandwidth_default (own row ddcc_bandwidth_default)
     - Loop unity-gain frequency at least 18.1 f0 (ff_hot) over IB1 = 20 to 160 uA, at least 23.7 f0 (ff_hot) at 80 uA, phase margin 53.7 deg (ff_cold) to 65.4 deg: met. The first cut read 4.6 f0 at 20 uA.
   * - DR6
     - The power budget left out the Z- mirrors of the balanced returns.
     - serious
     - Branch-by-branch budget (Supply budget), with the Z- mirrors.
     - power (row power)
     - 3.24 mW at tt against 3.3 mW: met, with 59 uW to spare.
   * - DR7
     - CCCII2 runs at half CCCII1's current density, so their X-to-Y offsets differ and the difference reaches lp.
     - stretch
     - The followers are sized so that the gm/I products of the two halves of the loop match, which keeps the offset nearly flat with IB: offset40_mv and offset80_mv differ by 4.4 to 7.5 mV over the corners.
     - offset (qn_offset_mv; stretch row lp_offset), runs/mismatch_split.md
     - qn 5.9 (ss_cold) to 11.1 mV (ff_hot) from vcm at the default biases (offset bench at the five corners, commit e98f309). lp offset mean minus and plus 3 sigma -49.2 and +53.6 mV over 30 samples at tt, so a sigma near 17.1 mV: missed, stretch. Mismatch, not the systematic offset, sets it (R4, Mismatch below).
   * - DR8
     - R2 had been sized from the per-width resistor files, whose end term differs from that of the combined models that signoff simulates.
     - not rated in the review
     - Resistors sized from a simulated res_high_po under the combined models: a head of 277 Ohm plus 230.3 Ohm per um at w = 1.41 um and tt. R1 is Ra (four units of 2.27 um) and Rb (four of 23.11 um), R2 eight units of 23.61 um (715 Ohm, Rx2 at 40 uA).
     - ac (rows f0, f0_typical)
     - f0 9.54 MHz at tt.
   * - Wire capacitance after layout
     - Once the core is drawn its cells lose their wire estimates, and a stab bench built on a bare DDCC copy would drop the wiring of hp and read a larger margin than the drawn circuit has.
     - serious once drawn
     - stab now probes the DDCC loop inside the whole core (R2), so the drawn core's own extraction sets the loop's load. The cccii bench keeps 0.2 pF on each of X, Z+ and Z- as bench elements.
     - stab (row stability), cccii
     - Phase margin 53.7 deg worst on the schematic, 64.2 deg worst on the extracted core, where the DDCC's own crossing sits lower (ugf_ratio 12.8 to 16.1 at the IB1 ends and 16.9 to 22.0 at 80 uA, against 10 and 15): met.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 14 24

   * - fault
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure of the run
   * - R1
     - Power-up at IB1 = 20 uA locks bp into a limit cycle at ss_cold, ff_cold and ff_hot, and a 200 mVpp burst at f0 starts one at ss_cold at the default biases, because the DDCC's bias followed IB1 and its input pairs left their range.
     - blocking
     - The DDCC takes 20 uA from a (vdd - Vgs)/R reference in sasbiq_bias, which needs no start-up circuit, and its pairs are degenerated for +/-0.2 V with split tails. A settle bench and own row were added. Later the X followers of the DDCC and of the CCCIIs got twice their current, because their lag at f0 enhanced Q at IB1 = 160 uA, IB2 = 12.5 uA until that case locked at ff_cold and ff_hot.
     - settle (own row settle), runs/crossings.md
     - settle_mv at most 0.0025 mV (ss_cold) over four bias ends and two ramps at the five corners, and at most 0.013 mV at the four crossing corners: met. A scratch copy of the bench at IB1 = 80 uA with IB2 = 12.5, 40 and 100 uA settles to under 0.001 mV at every corner, so the AC figures quoted at those biases are of a settled filter. The first cut read 501 to 1520 mV at four corners.
   * - R2
     - The stab bench judged an isolated DDCC copy (76 deg at ff_hot, IB1 = 20 uA) while the loop in the filter had 38 deg.
     - blocking
     - sasbiq_core brings out x and xs, sasbiq joins them, and stab breaks the loop between them inside the whole filter at IB1 = 20, 80 and 160 uA. The margin and the unity-gain ratio are read at the highest unity crossing.
     - stab (row stability), bandwidth, bandwidth_default, tests/test_stab.py
     - Phase margin 53.7 deg (ff_cold) to 65.4 deg at the highest crossing: met.
   * - R3
     - The CCCII loop's NMOS saw different body bias, so rx_ohm ran from 414 to 637 Ohm over the corners and the loop current from 349 to 835 uA.
     - serious
     - The loop NMOS sit in isolated p-wells with the body on the source (the p-well junction to the deep n-well is estimated as a capacitor to vdd), and the loop was re-sized for Rx and power. C1 and C2 were re-centred after each re-sizing.
     - cccii bench, ac (row f0), power
     - rx_ohm 421 to 457 Ohm at 80 uA over the five corners, cell current 437 to 645 uA besides IB. f0 7.70 to 11.67 MHz: met. The Rx law is about IB^-0.72, steeper than the plan's IB^-0.5, so Q spans about 0.4 to 4 at IB1 = 80 uA. That bench read Rx about 13 % high (M1), and read again it gives 369 Ohm at 80 uA and tt and a law of about IB^-0.82.
   * - R4
     - qn sat 24 to 41 mV off vcm, and at ff_hot pair A's gm change with common mode made the low-pass THD -27.5 dB, a static distortion.
     - serious
     - Offsets of the two CCCIIs matched over IB (DR7), and degenerated pairs with split tails whose range covers lp's swing.
     - offset (qn_offset_mv), thd (row thd)
     - qn 5.9 to 11.1 mV from vcm (10 mV was the aim, ff_hot is 1.1 mV over it). THD -58.5 (ss_cold) to -64.4 dB at 200 mVpp and 1 MHz: met.
   * - R5
     - The stacked-diode inputs held ib1 at 1.60 V with vdd at 1.71 V at ss_cold and 160 uA, so a real source had 111 mV.
     - serious
     - Low-voltage cascode inputs with their gate from the DDCC's reference and a start-up diode per pin. The board feeds the pins from PMOS mirrors at vdd.
     - power (own rows ib1_headroom, ib2_headroom)
     - At IB1 = 160 uA and IB2 = 100 uA the pins sit 1016 and 1052 mV below vdd at ss_cold, 1280 and 1326 mV at ff_hot: met.
   * - R6
     - The DDCC loop at 8 to 14.5 f0 and Z paths lagging 3 to 6 deg at f0 lifted HP at 5 f0 by 1.5 to 2.7 dB and grew a second band-pass hump at ff_hot.
     - serious
     - The cccii bench prints the 10 MHz phases of Y to X, Z+ and Z- at 40 and 80 uA, and the ddcc bench the Y-to-X, Z+ and Z- phases, for the model. The band-pass reader refuses a second peak within 20 dB. The residual lag still lifted HP by about 1.2 dB, which the tap of R1 takes out (T2).
     - cccii and ddcc benches, tests/test_ac.py, ac (row passband)
     - At 10 MHz and tt: CCCII Y to X -1.40 deg, Z+ -1.59, Z- -2.57 at 80 uA (-2.16, -2.50, -4.18 at 40 uA); DDCC Y to X -1.4 to -2.9 deg over the corners. HP at 5 f0 -0.28 to +0.20 dB: met.
   * - R7
     - The offset statistic was misread, make thd FREQ=1e5 failed, and the bias block spent 0.32 mA on 1:1 copies.
     - minor
     - DR7 reads mean minus and plus three sigma. The thd transient is set in whole periods of FREQ. The copy of IB1 into the DDCC is gone and the supply is budgeted by branch.
     - thd, doc/supply_budget.rst
     - `make thd FREQ=1e5` -80.2 dB and `make thd FREQ=5e6` -27.6 dB at tt on commit 8f704bb (no row at 5 MHz, where the DDCC's pairs see more than their linear range). Bias block 10 uA plus the 120 uA of the pins.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - finding
     - outcome
     - figure of the run
   * - V1 f0 window with the loop bodies fixed
     - Taken as a rule: every re-sizing of the CCCII was followed by ac at all five corners and a re-centring of C1 and C2.
     - f0 7.70 to 11.67 MHz, inside 7.35 to 12.4 MHz.
   * - V2 the in-filter probe reads the filter's Q at its first unity crossing
     - Taken: the loop reader takes the highest crossing, and a pytest case with three crossings checks it.
     - Phase margin at the highest crossing 53.7 deg worst.
   * - V3 degeneration for +/-0.4 V does not fit at ss_cold
     - Taken: +/-0.2 V with split tails. A 200 mVpp burst at f0 above Q = 1 is an overload, and the settle row shows the return to rest.
     - ddcc bench input range (1 % gain drop) 22.4 mV (ff_hot) to 83.4 mV. settle at most 0.0025 mV.
   * - V4 bp cannot park within 50 mV of vcm
     - Taken: the Y stacks are checked with bp at its offset. With a further +/-0.2 V swing some Y-stack devices fall 21 to 39 mV into triode at ss_cold and ss_hot at 80 uA (operating points in a scratch deck), which no row shows; THD and settle are met there.
     - cccii_headroom 61.6 mV at ss_cold; bp parks 51 to 352 mV above vcm at 160 uA.
   * - V5 a constant-gm reference pushes power over 3.3 mW
     - Taken: the DDCC's bias is a fixed voltage across res_high_po, (vdd - Vgs)/R, copied at 2:1.
     - power 3.24 mW at tt.

Later changes
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 14 24

   * - fault
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure of the run
   * - T1
     - A split DDCC Z- output that feeds a third of the X current into qn, proposed against the HP lift, adds a loop X, zc, qn, Y3, X that the probe at xs cannot see, so the stability row would read more margin while the real loop lost some.
     - blocking
     - Not built. Worked through, it equals scaling R1 and taking HP from a tap, which keeps one loop (T2).
     - review by nodal algebra
     - Behavioural trial only: HP at 5 f0 0.11 to 0.37 dB at three corners.
   * - T2
     - HP from a tap of R1. Findings: a first Ra of 24 units would have put about 44 fF at x and 75 to 90 fF in all at the DDCC's output, enough to take the last degree of margin; the tap is exact only near the default IB2; one missing Ra unit in a layout fault would move nothing a row sees.
     - serious
     - Ra drawn as four short units. HP at the IB2 ends recorded for the datasheet. The planted layout fault must remove an Rb unit. The tap was moved from 6/7 to 7/8 after T3 (note on the high-pass lift).
     - ac (row passband), stab (row stability)
     - HP at 5 f0 -0.28 to +0.20 dB and stability 53.7 deg worst: met. At IB2 = 12.5 uA HP at 5 f0 reads -0.44 to -0.63 dB, at 100 uA -0.35 to +0.95 dB (ac at the five corners with --at ib2).
   * - T3
     - DDCC Z- at 4/3 of the X current against the CCCIIs' return residue. Findings: it took the vcm pin's share out of the HP lift, so the 6/7 tap then pulled HP to -0.44 dB; the ratio is not centred between the corners (the residue asks 0.43 to 0.55) and ff_hot would fail -40 dB if the CCCII lag there grew by about a quarter; it spent most of the power margin on an own row; above about 100 MHz the pin swings 1 to 2 dB more than before.
     - minor
     - Tap moved to 7/8. The DDCC's cascode replicas halved to 5 uA, which pays for the extra third. The ratio stays at 4/3, because a centred ratio would take the power margin, and the extracted core must be checked at ff_hot. The high-frequency swing goes into the datasheet.
     - ac (own row return_balance, row passband), power (row power)
     - vcm_db -43.6 to -53.2 dB, HP at 5 f0 -0.28 to +0.20 dB, power 3.24 mW: met. At IB2 = 12.5 uA vcm_db reads -34.6 to -42.7 dB, where no row looks. On the extracted core vcm_db is -41.1 dB at ff_hot and -43.1 dB at ff_cold, 1.1 dB inside the row, because the drawn CCCII's Z- lags more (zn_phase_deg -2.46 to -2.87 deg at tt on the cell's own extraction).

Model against the transistors
-----------------------------

The model and its bench were checked against the filter with 0 V probes in a copy of the schematic core and by the model bench itself (note on the filter model against the transistors). Figures come from ``signoff sim signoff/sasbiq.toml model`` at the five corners on the tree 8c9d8e4, extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 14 24

   * - fault
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure of the run
   * - M1
     - The CCCII block bench returned Z+ into vcm, whose 50 Ohm then moved X by about 12 % of Y. Rx read 424 Ohm at tt and 80 uA against 377 Ohm for CCCII1 inside the filter, and a model built on it put f0 10 % low.
     - serious
     - The model's CCCII bench holds vcm ideal, and the cccii bench returns Z+ to mid, as CCCII1's Z+ drives lp in the filter.
     - model (row model_f0), cccii
     - rx_ohm 369 Ohm at tt. The Rx law is IB^-0.78 (ff_hot) to IB^-0.86 (ss_cold) between 20 and 160 uA.
   * - M2
     - CCCII2 sits on bp at CCCII1's zero-current Y level, 16 mV below its own at IB2 = 12.5 uA, so it carries DC X current and its Rx differs from a bench taken at its own zero.
     - minor
     - The model's CCCII bench takes each current at Y shifts of -30, 0 and +30 mV, and the model reads CCCII2 at the shift that the two levels give.
     - model (row model_f0)
     - Q at the default biases 1.006 against 1.016 for the filter at tt (0.967 before).
   * - M3
     - The model's CCCII figures come from the schematic, because the cccii bench reads named devices that extraction renumbers, so the drawn CCCII's extra Z- lag is missing.
     - minor
     - None. The row holds with margin, and the extracted core's capacitance on the core's own nets is added.
     - model (row model_f0)
     - f0 error 1.00 % (ff_hot) to 1.92 % (tt) against 5 %: met. 0.27 to 2.15 % on the schematic. Q at IB2 = 12.5 uA reads 12 to 24 % low.

The planted fault tests/faults/ib1_copy_half.patch (the IB1 copy into CCCII1 at half width) moves the filter's f0 from 9.46 to 7.10 MHz at tt while the model stays at 9.33 MHz, so model.f0_error_pct reads 31.7 %. Note that f0 is then still inside the 7 to 13 MHz row at tt, so only the model's row sees this slip there.


Mismatch
--------

The stretch rows were split by device with `python3 runs/mismatch_split.py` (runs/mismatch_split.md, commit 8aae4cd), which moves each threshold by one sigma of the kit's model, one device at a time. Its root-sum-square gives 15.4 mV of lp offset and 2.47 % of f0, against a sigma near 17.1 mV and 2.0 % (0.01997) from the 30-sample run, so the f0 row's pass is narrow.

- lp offset: the DDCC's folded-stage loads XMNL1/2 (7.1 mV each) and XMF1/2 (4.9 and 4.7 mV), then its Z+ sensing pair XN1 and XNZP (3.8 and 3.6 mV). The degenerated pairs have little gm, so these devices referred to the input dominate. Six recorded attempts on the folded stage cost settle or HP flatness (DDCC fold and mirror offset), so the stretch row stays missed.
- f0: CCCII1's follower XM10 (1.5 %), then CCCII1's bottom mirror XM20 and XM22 (0.83 and 0.77 %). The cheap fix was taken: XM10 at twice its area cut its share from 2.16 to 1.5 %.

In the second release R2 is twice Rx2, so qn carries twice the offset difference of the two CCCIIs to lp. Their X-to-Y offsets at 80 and 40 uA now differ by 3.2 mV or less over the corners (1.1 mV at tt, cccii bench in the whole run on the tree 2febc13), against 4.4 to 7.5 mV before. The stretch rows read, before and after, over 30 samples at tt in the whole runs on the trees 4a95289 and 2febc13, and over the 200 samples of runs/mismatch_tt.csv:

=======================================  ======================  ======================
figure                                   first release           second release
=======================================  ======================  ======================
lp offset, mean -/+ 3 sigma, 30 samples  -50.8 / +52.2 mV        -57.8 / +46.4 mV
lp offset, 200 samples                   -45.9 / +50.3 mV        -57.0 / +47.7 mV
f0 sigma/mean, 30 samples                0.0265                  0.0262
f0 sigma/mean, 200 samples               0.0260                  0.0232
=======================================  ======================  ======================

The lp offset's mean moved from about +1 to about -5 mV, and its sigma stayed near 17.3 mV. runs/mismatch_split.md was not rerun on the new cells.

Review of the first release
---------------------------

Three reviews read the first release's netlists, benches, layout and records and ran their own decks on their own clones. Their findings S1 to S9 were repaired in the second release, whose figures come from the whole ``signoff run signoff/sasbiq.toml`` on the tree 2febc13 (extracted core with the schematic bias block) unless a row says otherwise. The cccii bench simulates the schematic CCCII in that run too.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 14 24

   * - fault
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure of the run
   * - S1
     - At its own f0, where a lock-in analyser puts its signal, the filter distorts: lp THD -31.0 dB at 50 mVpp and -23.8 dB at 200 mVpp at tt (extracted), mostly second harmonic from both CCCIIs, because their X stages' NMOS and PMOS halves carried 41 and 27 uA of signal.
     - serious
     - The CCCII's X stage runs both halves at equal gm/I (XM12 27.6/0.5 in moderate inversion, XM13 300/0.5 in weak inversion) and its followers carry IB/2 and 5/4 IB, which holds the X-to-Y offset flat with IB (note on the CCCII's equal signal shares). C1 and C2 are now eight MIM units each and R2 four, so C1 R1/(C2 Rx1) is near 4 and bp swings half as much at f0 for the same f0 and Q. The DDCC's sensing cascodes, which sat in triode (S2), also added distortion.
     - own row thd_f0 (bench thd_f0), cccii bench (share_ratio, hd2x_db)
     - Worst of lp and bp at f0 with 100 mVpp -42.2 dB (ss_cold, lp) to -51.0 dB (ss_hot) against -40: met. The first release read -26.1 dB at tt on the same bench (extracted core of 04cba45). At 200 mVpp, printed and not bound, lp and bp read -41.1 to -46.2 dB at tt, and down to -22.9 dB at ss_cold, where the DDCC's sourced X current clamps near 50 uA. The X stage's share ratio is 1.00 to 1.11 at 80 uA and 1.07 to 1.21 at 40 uA over the corners (1.48 to 1.62 before).
   * - S2
     - After power-up at ff_hot the CCCIIs' mirror cascodes sat 170 to 215 mV below saturation and the DDCC's sensing cascodes 245 to 267 mV, because their gates came from small diodes that do not track the short lvt PMOS they protect.
     - serious
     - DDCC: the sensing mirror is 0.7 um long, its cascodes short and wide, and pcz, ncz and ncas come from replica cells of the protected device under the cascode (note on the DDCC sensing headroom). CCCII: casp and casn come from replica stacks on the IB/16 branches. The CCCII's low-voltage cascode mirrors cannot be saturated at ff_hot, because the diode side needs Vsg14 >= Vdsat14 + Vdsat15 + 100 mV and the lvt PMOS gives 169 mV against 245 mV there, and every other topology tried lost copy gain, Z-path phase or XM12's room at ss_cold (note on the CCCII mirror cascodes).
     - own row ddcc_headroom, own row cccii_headroom over every signal device at IB = 20, 160 and 188 uA
     - ddcc_headroom 64.1 mV (ff_hot) to 107.4 mV against 50: met (-264 mV at ff_hot before). cccii_headroom 8.7 (tt), 23.2 (ss_cold), 0.6 (ss_hot), 20.4 (ff_cold) and -188.8 mV (ff_hot) against 50: missed, in signoff/pending with the attempts. return_balance at ff_hot improved from -41.1 to -42.7 dB.
   * - S3
     - hp at 5 f0 stands +1.46 to +2.26 dB at ff_hot with IB2 = 100 uA (extracted), where an ideal biquad of that Q reads about -0.8 dB, and no row read that bias.
     - serious
     - The lag that does not scale with Rx2 lies in CCCII2's Y-to-Z- path: about 0.25 ns from the yn follower and about 0.2 ns from each PMOS mirror at ff_hot (note on CCCII2's damping path). Four changes to that path each cost THD at f0 or headroom. What was kept: the DDCC's Z+ lead capacitor at 0.32 pF, which takes part of the loop's lag out and compresses the spread of hp at 5 f0 over IB2 at ff_hot from 2.2 to 1.5 dB, and the hp tap of R1 at 0.85 (was 7/8), which centres that spread on 0 dB.
     - own row passband_q (ac at IB2 = 12.5 and 100 uA), row passband
     - passband_q 0.10 to 0.79 dB (ff_hot) against 1 dB: met. passband at the default biases 0.06 to 0.21 dB. The IB2-dependent lag itself remains, and the row holds by centring, not by removing it.
   * - S4
     - The settle reader reads the last microsecond only, so a filter stuck at a rail passes with 0 mV.
     - serious
     - The reader also refuses a record whose bp swing in the burst is under half of the ac gain at f0 times 200 mVpp, or whose final bp level is more than 20 mV from the operating point of the same bias, and the default biases join the four bias ends. The bench writes each bias's operating point and ac response for the reader.
     - row settle, tests/test_settle.py (a record stuck at a rail and one that never sees the burst both fail)
     - settle_mv at most 8.7e-5 mV, least burst ratio 0.586 (ss_cold, IB1 = 160 uA, IB2 = 12.5 uA), every bias ends within 3.2 uV of its operating point: met. The first release's extracted core would have been refused at that bias (ratio 0.454 at tt), where the 200 mVpp burst overloads the DDCC.
   * - S5
     - About 21 Ohm of wiring in series with each CCCII's X, which the capacitance-only extraction cannot see, would move f0 by about -3 %.
     - serious
     - x is a met3 plate over XM12 and XM13 joined to six met2 buses by via2 runs, the x pin is 5 um tall, and the core reaches it with a via array over the whole pin and a 2.5 um met4 drop.
     - runs/cccii_rc.md (python3 runs/cccii_rc.py, an RC extraction of the drawn CCCII alone), rows f0 and f0_typical
     - Rx at 80 uA and tt 422.7 Ohm on the RC extraction against 419.3 Ohm on the schematic, +0.82 %, within the 1 % aim.
   * - S6
     - The DDCC's XM2 input-pair pieces shared one well compartment while every XM1 piece had its own, so their well walls differed.
     - serious
     - Every input-pair piece sits alone in its compartment with a wall 1.065 um from its gate on both sides (note on the DDCC layout). The kit's models carry no well-proximity terms, so no run shows the effect itself.
     - the layout script, lvs of sasbiq_ddcc, stretch row lp_offset
     - LVS and DRC clean (signoff/sasbiq_core.toml). lp_offset -57.8 and +46.4 mV at mean minus and plus three sigma over 30 samples (-50.8 and +52.2 mV before): stretch, missed as before.
   * - S7
     - The MIM array takes 20 dummy units and an empty strip, about 40 % of the core.
     - area
     - Not in this release. The second release's plan draws a compact core with the bias block and DACs as its third step.
     - the drawn filter, later
     - The array is now 4 by 4 active units of 35.4 um in a ring of dummies. The core's LVS area figure is 172,590 um2.
   * - S8
     - The layout scripts use four styles, eight via procs and typed column coordinates.
     - maintainability
     - Not in this release, with S7. The MIM array is now drawn from its unit side, and the CCCII's columns are laid out in one channel.
     - the drawn filter, later
     - The block scripts hold about 1,700 lines of Tcl.
   * - S9
     - The README's schematic column named a run that no committed record held.
     - records
     - ``make record_schematic`` runs every bench that a row reads on the schematic into runs/schematic_sasbiq.csv beside runs/signoff_sasbiq.csv, and ``python3 -m sasbiq.results`` takes the README's sch column from it.
     - runs/schematic_sasbiq.csv, tests/test_record_signoff.py
     - Both records name their command and tree.

Review of the second-release plan
---------------------------------

One more review read the second-release plan before any issue was built. Its findings on the coded bias are covered by that step of the plan, which is not built in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 14 24

   * - fault
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure of the run
   * - P1
     - A DAC that steers unused units to vss draws full scale at every code, which breaks the power row.
     - serious
     - Unselected groups are switched off, and iref runs through one PMOS diode.
     - the coded bias (power_internal, power)
     - Not built in this release.
   * - P2
     - Reset codes that are not zero double the bias when the pins are also driven.
     - serious
     - An enable bit cleared by rst_n, a weak pull-up that turns the DACs off with iref open, and every locked bench leaves iref open.
     - the coded bias (every locked row, the reset test)
     - Not built in this release.
   * - P3
     - Equal halves and a ratio of 4 reach about -39 dB at 200 mVpp at f0 by nodal algebra, not -40 dB.
     - serious
     - thd_f0 is rated at 100 mVpp and prints 200 mVpp beside it. The ratio is taken in C1 and C2, never in R1.
     - own row thd_f0
     - -42.2 to -51.0 dB at 100 mVpp: met. At 200 mVpp the worse of lp and bp reads -41.1 dB at tt and -22.9 dB at ss_cold (S1).
   * - P4
     - DAC codes outside the verified bias range oscillate or leave CCCII1 unbiased, and a slow part needs about 186 uA.
     - serious
     - LSB 0.8 uA, codes clamped in the logic, CCCII1 checked at 188 uA.
     - the coded bias (logic bench), cccii bench at 188 uA
     - The cccii bench now runs 188 uA (S2). The clamping logic is not built in this release.
   * - P5
     - A DAC of 255 unit instances multiplies the run time of every whole-filter bench.
     - serious
     - One kit device per binary group in the schematic, and the drawn DAC signed off in its own configuration.
     - the coded bias (CI time)
     - Not built in this release.

Findings not taken
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - finding
     - reason
     - figure of the run
   * - Short R1 units spread widely at the corners.
     - This follows from the end term of the per-width files. In the combined models the head and the body move by about the same fraction, so short units are no worse. Rb is kept in long segments for matching and for the layout, and the short Ra units only set the 1:6 tap, whose error reaches HP divided by seven.
     - f0 at the corners as in DR3.
   * - res_high_po is noiseless in ngspice.
     - True of the per-width behavioural subcircuit only; the combined models use a plain resistor, which has thermal noise. On the schematic, the noise post with `--part 'r1=xr1[a-h]\.'` printed R1's share of the output noise. The extraction renumbers the resistors, so the signed-off noise bench prints the total alone.
     - r1_share_pct 0.73 % (ff_hot) to 0.81 % (ss_cold); output noise 188 to 293 uV against 400 uV: met.
