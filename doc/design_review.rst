Design review
=============

The review of the plan found the faults DR1 to DR8 below, each with the case that fails, how serious it is, the fix or the reason for none, and the bench or row that covers it. A later reading of the plan added the case headed "Wire capacitance after layout".

Unless a row says otherwise, each figure comes from the whole run ``signoff run signoff/sasbiq.toml`` on commit fb9b0a6 of 2026-12-24, simulated on the schematic netlists at the five locked corners. No layout is drawn yet, so no figure here comes from an extracted netlist. Rows not met are in signoff/pending.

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
     - Balanced returns: DDCC Z- and CCCII1 Z- go to vcm, CCCII2 returns through R2 and its Z+ goes to vdd.
     - ac (vcm_db, own row return_balance; gain_err_db, row passband), qtune (row q_tuning_f0)
     - vcm_db -37.9 dB (ss_hot) to -26.2 dB (ff_hot) against -40: missed at every corner, pending. The Z- currents lag the Z+ currents, so the returns cancel only in part. q_tuning_f0 1.4 to 4.4 %, and 13.6 % at ff_hot.
   * - DR2
     - The DDCC's Z copies the current of every capacitance on X, which damps the band-pass integrator and lowers the Q ratio.
     - serious
     - hp carries 0.25 pF of next-stage load and a 0.1 pF wiring estimate; the DDCC is compensated at its inner node a, not at X.
     - qtune (row q_tuning), stab
     - Q ratio 11.6 (ff_hot) to 14.6 (ff_cold) against 2.2: met.
   * - DR3
     - The planned f0 centre missed 7 MHz at ss_hot once the kit's resistor temperature coefficient and MIM edge growth were counted.
     - serious
     - C1 and C2 are scaled together from simulated corner values, with 35.65 um MIM units and R1 in four long segments. In this circuit the f0 extremes are ss_cold and ff_hot, not ss_hot and ff_cold, so tt was centred in the window that ss_cold and ff_hot allow; centring on ss_hot and ff_cold would have put ff_hot at about 13.25 MHz, over the limit.
     - ac at all five corners (rows f0, f0_typical)
     - f0 10.12 MHz at tt; 7.02 (ss_cold), 8.39 (ss_hot), 10.51 (ff_cold), 12.97 MHz (ff_hot) against 7 to 13: met, with 0.25 % margin at each end.
   * - DR4
     - A mixed translinear loop's X-to-Y offset parks bp off mid-rail, and at ss_cold and IB = 160 uA the loop sink and the X follower fall out of saturation.
     - serious
     - Both stacks were checked with bp at its offset level; every loop device keeps 50 mV over saturation at 160 uA.
     - cccii bench (spare_mv, own row cccii_headroom; offset_mv), tune (row f0_tuning)
     - spare_mv 64 mV at ss_cold (up to 200 mV at ff_hot): met. offset_mv -50 mV at ss_cold, -183 mV at tt, -292 mV at ff_hot. f0 ratio 2.13 at ss_cold.
   * - DR5
     - The DDCC bandwidth grows faster with IB1 than f0 does, so a DDCC sized at the default bias is too slow at IB1 = 20 uA.
     - serious
     - The DDCC loop is to reach 15 f0 at the default biases and 10 f0 at IB1 = 20 uA, at every corner.
     - stab (row stability), bandwidth (own row ddcc_bandwidth), bandwidth_default (own row ddcc_bandwidth_default), tune
     - 8.1 f0 (ff_hot) to 14.5 f0 (ff_cold) at 80 uA, 4.6 to 6.8 f0 at 20 uA: missed, pending. At ff_hot and 20 uA the filter copy has no clean f0. Phase margin 49.0 deg (ff_cold) to 64.5 deg: met.
   * - DR6
     - The power budget left out the Z- mirrors of the balanced returns.
     - serious
     - Branch-by-branch budget with the Z- mirrors.
     - power (row power)
     - 2.97 mW at tt against 3.3 mW: met, above the planned 2.4 mW because the CCCIIs were rebuilt with full-scale Z- mirrors.
   * - DR7
     - CCCII2 runs at half CCCII1's current density, so their X-to-Y offsets differ and the difference reaches lp.
     - stretch
     - None yet: a half-width CCCII2 would run too dense at IB2 = 100 uA and endanger q_tuning.
     - offset (stretch row lp_offset)
     - mean minus 3 sigma 2.7 mV and mean plus 3 sigma 49.4 mV over 30 samples at tt, so a mean near 26 mV and a sigma near 7.8 mV, against +/-30 mV: missed, stretch.
   * - DR8
     - R2 had been sized from the per-width resistor files, whose end term differs from that of the combined models that signoff simulates.
     - not rated in the review
     - Resistors sized from a simulated res_high_po under the combined models: at w = 1.41 um and tt, a head of 277 Ohm plus 230.3 Ohm per um (own ngspice run of one unit, schematic). R1 is four units of l = 26.6 um, R2 eight of l = 24.4 um.
     - ac (rows f0, f0_typical)
     - f0 10.12 MHz at tt.
   * - Wire capacitance after layout
     - Once the core is drawn its cells lose their wire estimates, and a stab bench built on the bare sasbiq_ddcc would drop the wiring of hp and read a larger phase margin than the drawn circuit has.
     - serious once drawn
     - stab keeps the core's hp wiring estimate (0.1 pF, the value of sasbiq_core) as a bench element on loop_x, and the cccii bench keeps 0.2 pF on each of X, Z+ and Z-, so both hold after layout. Layout is not drawn yet; the case stays in signoff/pending as layout_wire_capacitance until an extracted core confirms the estimate.
     - stab (row stability), cccii
     - Worst DDCC phase margin at ff_cold (``signoff sim ... stab --corner ff_cold --samples 0`` on scratch copies of the bench, schematic): 49.0 deg with the 0.1 pF element, 51.4 deg with it cut to 1 fF, 44.6 deg with 0.3 pF.

Findings not taken
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - finding
     - reason
     - figure of the run
   * - Short R1 units spread widely at the corners.
     - This follows from the end term of the per-width files. In the combined models the head and the body move by about the same fraction, so short units are no worse. R1 is kept in long segments for matching and for the layout.
     - f0 at the corners as in DR3.
   * - res_high_po is noiseless in ngspice.
     - True of the per-width behavioural subcircuit only; the combined models use a plain resistor, which has thermal noise. The noise bench prints R1's share of the output noise.
     - r1_share_pct 2.2 % (ff_hot) to 4.0 % (ss_cold); output noise 111 to 196 uV against 400 uV: met.
