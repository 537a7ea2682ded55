High-pass lifted by the damping path's lag
=============================================================  ================================  ============================================
attempt                                                        HP at 5 f0 over the corners (dB)  run
=============================================================  ================================  ============================================
first transistor cut of the rebuilt blocks                     1.36 to 1.70                      whole signoff run on 85a1a1d
CCCII followers at twice the current, shorter mirror cascodes  1.25 to 1.55                      ac at five corners on 15db92d
DDCC X followers at twice the current, pair B Gm matched       1.17 to 1.52                      ac at five corners, with the earlier CCCII
split DDCC Z- output feeding 0.3 of the X current into qn      0.11 to 0.37                      behavioural trial at three corners, not kept
HP from a 1:6 tap of R1                                        0.01 to 0.44                      whole signoff run on c47b65d
=============================================================  ================================  ============================================

The split Z- output cancels the lag term in qn, but a review of it found that the new path from the X current through qn back to Y3 is a second feedback loop around the DDCC that the stability probe at xs cannot see, so the locked stability row would read more margin while the real loop lost some. Worked through, the split is the same as scaling R1 by (1 + k) and taking HP at 1/(1 + k) of the X voltage, so we built that form instead: the DDCC's X drives R1 as Ra (x to hp, four short units, 228 Ohm) and Rb (hp to vcm, four units, 1.37 kOhm), and hp is taken at Rb/(Ra + Rb) = 6/7 of x. Ra + Rb keeps the old R1, so f0, Q, bp and lp do not move, and xs senses x, so there is still one loop and the stab bench breaks it between x and xs. Ra is short to keep its capacitance off x.

With the tap HP at tt is within 0.15 dB of the ideal shape from 50 to 150 MHz. The correction is exact only near the default IB2, because the DDCC's share of the lag does not scale with Rx2. Against 0 dB, HP at 5 f0 reads -0.61 to -0.79 dB at IB2 = 12.5 uA and -0.51 to +0.79 dB at IB2 = 100 uA over the five corners. Against an ideal biquad at the measured Q it stands 0.94 to 1.13 dB low at 12.5 uA and 0.15 to 1.51 dB high at 100 uA (`signoff sim signoff/sasbiq.toml ac --at ib2=12.5e-6,100e-6` at the five corners on commit c47b65d). No row looks there, and the datasheet must give HP at the IB2 ends.

Figures: `signoff sim signoff/sasbiq.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --samples 0` on each variant, scratch cores with behavioural blocks or with the tap built from res_high_po units, and the whole `signoff run signoff/sasbiq.toml` on commit c47b65d, all on the schematic.
