Sampler latches flipped with no input
=====================================

The converter at fast_hot (schematic, 6 cycles with the sampler's inner nodes saved) changed the sampler bit twice outside a strobe.
At 12.77 us after the clock edge of the first cycle the done latch fell from 1.5 V to 0 V while dlyb and doneb were both low, so nothing drove it, and the strobe that followed decided on the attenuators during nMOS conduction.
At 13.43 us in the fifth cycle the bit latch went from late to early within one 24.5 ns step while the StrongARM was precharged and ip and im were both at 0 V.
Both are the latch flips of the simulator that the time-step guard removed from the search flops: the guard keeps steps near 50 ns across turn-off, which is still long enough for a cross-coupled pair of a few femtofarads to land in its other state with ngspice's default charge tolerance.
Not mended. A charge tolerance of 1e-16 C doubles the cost of the converter bench, and it has not been run long enough to show that it removes these flips, so the sampler_disturbance row stays open with its figures.
