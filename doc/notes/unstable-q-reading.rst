Q ratio read from an unstable filter
====================================

While the filter was unstable at IB2 = 12.5 uA, the qtune bench still printed a Q ratio of 7200, and signoff counted the q_tuning row as met. An AC sweep cannot see instability. A pole pair in the right half-plane still gives a peak, but the band-pass phase rises through it, and the zero crossing that the measurement found lay far from the peak.

The measurement now refuses a peak whose phase rises between the -3 dB points, and a phase zero outside the -3 dB band, so an unstable filter gives no figure and the row fails. A pytest case with a negative damping term covers it.

Figures: the qtune bench in a whole `signoff run signoff/sasbiq.toml` on the schematic, before the CCCII was rebuilt.
