Comparator lag on a slow ramp
=============================

The first comparator for the resistor threshold, a pmos pair of one unit with a mirror load driving xtdet, tripped 1.6 us after the ramp crossed vref at tt, and the lag grew at slow_cold and shrank at fast_hot in step with the resistor spread. The ramp moves only about 18 mV/us, and the pair output rests at 0 V, so the small difference current of a weak-inversion pair has to charge that node up to the xtdet threshold. A cross-coupled load made it worse (3.7 us) because the output still had to integrate up to the point where the latch regenerates. The tail is now eight units switched with qn plus a 2 nA hold current, and xtdet is smaller, which brings the lag to 0.7 us, and the ramp head start cancels what is left over the corners (block bench pulse_n with internal nodes saved, tt and both corners, schematic).
