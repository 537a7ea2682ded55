Noise measurement killed for memory
===================================

In the first whole signoff run the noise post script was killed (exit -9) at two corners with no output. The noise raw file of the whole filter holds 1837 vectors, one per device and noise generator, and spicelib's lazy reader went through the file once per vector: 16 s and 6 GB of memory for one corner, with five corners running side by side. The reader now asks spicelib for every trace in one pass, which takes 1 s and 90 MB.

Figures: the post logs of the first whole `signoff run signoff/sasbiq.toml` and a timed read of one corner's noise file.
