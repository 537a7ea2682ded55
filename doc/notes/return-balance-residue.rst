Residue of the conveyor returns at vcm
===================================================  ============================  ======================================
attempt                                              vcm_db over the corners (dB)  run
===================================================  ============================  ======================================
first transistor cut of the rebuilt blocks           -31.6 to -39.2                whole signoff run on 85a1a1d
seven CCCII variants for less Z- lag and copy error  best -33.3 to -41.5           note on CCCII phase lag and copy error
behavioural extra DDCC Z- current of 0.25 of i_X     -39.7 to -58.2                scratch core, ac at five corners
the same at 0.30                                     -41.2 to -53.3                scratch core, ac at five corners
the same at 0.35                                     -42.8 to -50.0                scratch core, ac at five corners
DDCC Z- output at 4/3                                -43.6 to -53.1                whole signoff run on c47b65d
the same with the replicas at 5 uA and the 7/8 tap   -43.6 to -53.2                whole signoff run on e98f309
===================================================  ============================  ======================================

The extra third costs 20 uA at tt. The DDCC's cascode replicas were halved to 5 uA to pay for it, which leaves the power row at 3.24 mW against 3.3 mW. A review of the change found that the 4/3 is not centred between the corners: the residue's own formula asks for 0.43 to 0.55 of i_X, and the worst corner, ff_hot, is held to -43.6 dB partly by a residue in phase with bp (the copy-gain error) that no ratio cancels. It would fail -40 dB if the CCCII lag there grew by about a quarter, which the extracted core must be checked for. A faster CCCII would need a smaller ratio. Above about 100 MHz the extra third has nothing to cancel and the pin swings 1 to 2 dB more than before, where no row looks. At IB2 = 12.5 uA, where bp is larger, vcm_db reads -34.6 to -42.7 dB at the default IB1 (ac with --at ib2=12.5e-6 at the five corners on commit e98f309). The ddcc bench now reads z_minus_gain near 1.35, which is the design ratio, and the model must take it from there.

Figures: `signoff sim signoff/sasbiq.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on each variant and the whole `signoff run signoff/sasbiq.toml` on commits c47b65d and e98f309, all on the schematic.
