One-shot sink switching kicks nbias
===================================

In the first schematic the 25 x iu sink was switched at its source, and the block bench at tt (schematic) gave pulses of 1.05 to 2.0 us instead of 110 to 950 ns. While the one-shot was idle the source floated up to about 0.4 V, and when the switch closed it pulled the shared nbias down by 120 mV, which starves a weak-inversion mirror by a factor of ten. The sink is now switched at its drain, a 20 um overlap dummy on enb cancels most of the drain step, and a 15 um by 15 um gate capacitor holds nbias, so a code 0 pulse came within about 2% of one timed from an ideal nbias source.
