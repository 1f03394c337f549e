Sampler offset from unequal latch tracks
========================================

The first sampler drawn in rows read early for both the 5 mV step above storage and the one below, at every corner (block bench sampler, extracted). The channel of the strongarm row gave outm 1.8 fF more than outp, and the tracks of tail and outp lay beside xs but not xr, which both read as a comparator offset larger than the 2.7 mV that reaches the pair. The attenuator nets now take the tracks behind the supplies, and dp, dm, outp and outm share one span between vctl and vss in mirrored order, so that the four nodes carry 21.7 to 22.7 fF and the bits read right at tt, slow_cold and fast_hot.
