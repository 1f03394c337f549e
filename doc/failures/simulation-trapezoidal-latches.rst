Trapezoidal integration flips latches and shortens the one-shot
================================================================

The first converter runs at tt (schematic, 0.66 ms) with ngspice's default trapezoidal integration jumped the search code from 8 to 0 or 3 in one clock edge, changed flop states at the falling clock edge, and gave one-shot pulses of 342 to 364 ns at code 8 where the block bench gives 481 ns.
Steps of about a nanosecond across the clock edge let the cell latches and the regenerative one-shot trip resolve out of order, and the weak-inversion nbias settles wrongly over long steps.
The converter, power-up and search benches now use gear integration with reltol 1e-4, which gave the expected code sequence and 473 ns at code 8 in the same run; a looser abstol of 1e-10 brought the error back and is not used.
