Low-pass distortion at f0
=========================

The THD row is taken at 1 MHz, a decade below f0, where the low-pass THD at
200 mVpp is -61.8 dB at tt and scales with amplitude as a weak nonlinearity
should (-74.2 dB at 50 mVpp, -53.0 dB at 400 mVpp). At f0 the same bench gives
-31.0 dB at 50 mVpp and about -24 dB from 150 mVpp up, mostly second harmonic
(`make sweep_thd`, runs/thd_amplitude.csv, tree 1d4eb43, extracted core, tt,
default biases). The input pin stays clean, so this is the filter's own
distortion.

The likely cause is CCCII1. Its X current is bp/Rx1, and at f0 bp is about as
large as the input. With Rx1 = 370 Ohm at 80 uA (tt), 50 mVpp at the input
gives a peak X current near 69 uA, close to the 80 uA that biases its class-AB
X stage. The product Rx IB is only 30 mV, because the X stage runs near weak
inversion (that is also why Rx goes as IB^-0.82 and not IB^-0.5), and it grows
only as IB^0.18, so a larger IB1 does not buy much range. This estimate is
arithmetic on the model's block figures. No run has yet split the distortion
between CCCII1 and the DDCC's pair A, which sees about 35 mV peak at f0 and
50 mVpp against a 1 % range of 67 mV.

No row binds the distortion at f0, so the design is left as it is and the
datasheet gives the curve. A fix would put a resistor in series with each
X-stage source, which trades Rx's tuning law and the f0 tuning ratio for
linear range, and would need the CCCII and the core to be drawn again.
