First on-time after ready cut short
===================================

With the 16 by 2 um comparator pair, the first qn pulse after ready ended 0.8 us after the clock edge at tt, while the second ran its full length. In the power-up bench at slow_cold the first pulse lasted 1.3 us, the pMOS then opened at code 8 with almost no inductor current, the current reversed to -7.5 mA and storage lost 16.8 mV. The tail trickle was switched with en, so ctail sat at 0 V from power-up until the first clock edge, and the tail step to about 0.95 V coupled into clb through the well-to-drain junction of the pair. clb rose to 0.55 V and tripped the second stage. The earlier 8 by 1 um pair took the same kick to 0.47 V without a trip, but its first pulse was already 0.46 us shorter than the second. The trickle now runs at all times, so ctail waits near 0.8 V and the first pulse matches the second to 10 ns. The block bench prints the first pulse as ``tau_n_first_us``, because the second cycle alone hid the fault (block bench pulse_n at tt and power_up at slow_cold, both with internal nodes saved, schematic).
