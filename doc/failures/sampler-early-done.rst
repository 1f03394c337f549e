Strobe ended before the latch split
===================================

With sw 5 mV above storage the sampler returned early = 0. The decision detector was a plain NAND of the two StrongARM outputs, which switched while both outputs sagged together toward 0.6 V, so done was set and the strobe ended before the latch had split. Both outputs now go through inverters with a low trip point (weak long pMOS), and done is set only once one output is near ground (block bench sampler at tt, schematic).
