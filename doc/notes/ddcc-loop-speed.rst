DDCC loop too slow at ff_hot and at low IB1
===========================================

The DDCC's X follower loop reaches 8.1 f0 at ff_hot and 9.8 to 14.5 f0 elsewhere at the default biases, against the 15 f0 that the design review asks, and 4.6 to 6.8 f0 at IB1 = 20 uA against 10 f0. Its compensation capacitor at node a was sized so that the least phase margin, 49 degrees at ff_cold, stays above 45 degrees, and at the same capacitor the hot and slow corners cross over lower.

At ff_hot the lag shows in every figure that depends on the band-pass loop. At IB1 = 20 uA the band-pass output peaks 6.7 dB at 17.8 MHz while its phase crosses zero at 8.9 MHz, outside the -3 dB band, so the tune and bandwidth benches read no f0 there. At the default biases the low-pass THD is -27.5 dB, f0 moves 13.6 % over the IB2 sweep and HP at 5 f0 reads 2.67 dB.

The DDCC now takes a constant 20 uA from the bias block, derived from (vdd - Vgs) across res_high_po, so its loop no longer slows at low IB1. Measured in the whole filter, its unity-gain frequency is between 16.5 f0 (ff_hot) and 27.0 f0 (ff_cold) at IB1 = 80 uA and at least 12.9 f0 at IB1 = 20 and 160 uA, with `signoff sim signoff/sasbiq.toml bandwidth --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` on the schematic. The redesign is described in the notes on the DDCC input stage headroom and the DDCC loop phase.

Figures of the first cut: the stab, bandwidth, tune, thd, qtune and ac benches in the whole `signoff run signoff/sasbiq.toml` on commit fb9b0a6, and `signoff sim signoff/sasbiq.toml bandwidth_default --corner ff_hot --samples 0`, all on the schematic.
