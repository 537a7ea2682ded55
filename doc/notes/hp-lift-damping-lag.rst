High-pass lifted by the damping path's lag
=============================================================  ================================  ============================================
attempt                                                        HP at 5 f0 over the corners (dB)  run
=============================================================  ================================  ============================================
first transistor cut of the rebuilt blocks                     1.36 to 1.70                      whole signoff run on 85a1a1d
CCCII followers at twice the current, shorter mirror cascodes  1.25 to 1.55                      ac at five corners on 15db92d
DDCC X followers at twice the current, pair B Gm matched       1.17 to 1.52                      ac at five corners, with the earlier CCCII
split DDCC Z- output feeding 0.3 of the X current into qn      0.11 to 0.37                      behavioural trial at three corners, not kept
HP from a 1:6 tap of R1                                        0.01 to 0.26                      ac at five corners on 0d5388e
the same with the DDCC's Z- at 4/3                             -0.44 to +0.04                    whole signoff run on c47b65d
the tap at 1:7                                                 -0.28 to +0.20                    whole signoff run on e98f309
=============================================================  ================================  ============================================

The split Z- output cancels the lag term in qn, but a review of it found that the new path from the X current through qn back to Y3 is a second feedback loop around the DDCC that the stability probe at xs cannot see, so the locked stability row would read more margin while the real loop lost some. Worked through, the split is the same as scaling R1 by (1 + k) and taking HP at 1/(1 + k) of the X voltage, so we built that form instead: the DDCC's X drives R1 as Ra (x to hp, four short units) and Rb (hp to vcm, four units), and hp is taken at Rb/(Ra + Rb) of x. The tap was first 6/7 (Ra 228 Ohm). Once the DDCC's Z- was drawn at 4/3 (note on the return residue at vcm), the vcm pin no longer lifted HP, HP at 5 f0 fell to -0.44 dB at ss_cold, and the tap was moved to 7/8 (Ra 200 Ohm, Rb 1.4 kOhm). Ra + Rb keeps the old R1, so f0, Q, bp and lp do not move, and xs senses x, so there is still one loop and the stab bench breaks it between x and xs. Ra is short to keep its capacitance off x.

With the 6/7 tap HP at tt was within 0.15 dB of the ideal shape from 50 to 150 MHz. The correction is exact only near the default IB2, because the DDCC's share of the lag does not scale with Rx2. With the final 7/8 tap, HP at 5 f0 reads -0.44 to -0.63 dB from 0 dB at IB2 = 12.5 uA and -0.35 to +0.95 dB at IB2 = 100 uA over the five corners. Against an ideal biquad at the measured Q it stands 0.77 to 0.97 dB low at 12.5 uA and 0.31 to 1.66 dB high at 100 uA (`signoff sim signoff/sasbiq.toml ac --at ib2=12.5e-6,100e-6` at the five corners on commit e98f309). No row looks there, and the datasheet must give HP at the IB2 ends.

Figures: `signoff sim signoff/sasbiq.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --samples 0` on each variant, scratch cores with behavioural blocks or with the tap built from res_high_po units, and the whole `signoff run signoff/sasbiq.toml` on commits c47b65d and e98f309, all on the schematic.

In the second release the DDCC's sensing mirror and the CCCII's X stage changed, the Z+ lead capacitor grew to 0.32 pF, and the tap moved to 0.85 (Ra four 960 Ohm units, Rb four 5.44 kOhm units). hp at 5 f0 is now held by the own row passband_q at IB2 = 12.5 and 100 uA as well (note on CCCII2's damping path and hp at the top of the IB2 range).
