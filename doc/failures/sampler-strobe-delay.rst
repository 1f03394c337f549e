Strobe delay five times too long
================================

The first strobe delay chain, four inverters of 0.42 um by 4 um, delayed the strobe by 51 ns against a target of 10 ns. The delay of such a stage grows about as the square of its length, because both its load and its current scale with L. The stages are now 1.5 um long and give 10.4 ns (block bench sampler at tt, schematic).
