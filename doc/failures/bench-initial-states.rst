Benches started from states the circuit never holds
===================================================

The power-up benches started every node at 0 V with storage at 1.8 V, so the pMOS gate began low and the pMOS switched sw towards storage at t = 0.
The 100 uH inductor and the switching-node capacitance then rang at about 3 MHz until the damper closed, which on the 1 ms ramp is about 150 us, and the ring held the time step near 9 ns over that span (a saved run of the first 40 us of power_up_slow at slow_cold).
Storage has been charged for long before the control rail ramps, so the power-on hold of switch_p has already set its driver.
The benches now start sw at the input voltage and the switch_p driver nodes at that state, which removed the ring and shortened power_up_slow from 10 to 13 minutes to about 6 minutes a corner.
A smaller ring stayed. The cells that still start from 0 V under uic settle within the first nanosecond, and the sampler's reset shifter on storage kicks sw about 8 uV away from vin through the attenuators. That ring of a few nanoamperes held the first 50 us of the 1 ms ramp to 10 ns steps, 4760 of the 11450 time points of a run at tt.
The power-up benches now load the inductor with 2 kohm for the first microsecond, while the rail is at most 0.15 V, which cut power_up_slow at tt from 11387 to 6693 time points. Bench run time gives the figures before and after.

The sampler offset bench on the drawn sampler with the low-vt latch gave unordered bits in 12 of 30 samples.
The operating point left both attenuators floating near 0 V, so the first reset drew the common level down, and the first decision came after the bit was read, 70 ns after the strobe.
The attenuators now start at the common level, as every earlier cycle leaves them, and each bit is read just before the next reset.
All 30 samples are then ordered, with a worst offset of 7.3 mV (sampler_offset, extracted).
