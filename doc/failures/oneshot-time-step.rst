One-shot pulse depends on the simulation step
=============================================

The same one-shot gave 451 ns at code 8 with a 50 ns maximum step and 479 ns with a 2 ns step in the block bench at tt (schematic). The ramp current comes from a weak-inversion mirror, so the small error that a long step leaves on nbias and on the ramp charge moves the current by several percent. The one-shot bench sets a 2 ns maximum step, where reltol of 1e-3, 1e-4 and 1e-5 agree within 0.3 ns, and any bench that times the one-shot must do the same.

Most of the error belongs to the trapezoidal integration of the bench. A probe of one one-shot at tt (schematic) with gear integration and reltol 1e-4 gave 484.5 ns at a 1 ns step and 483.4 ns at a 20 ns step for a rested code 8 pulse, and the same within 0.2% with an ideal source on nbias. With trtol 1 added and the expiry disturbance of nbias removed, the code 0, 8 and 15 pulses stay within 0.21% of the 1 ns result at a 20 ns step at tt, slow_cold and fast_hot (oneshot_recovery, schematic). The oneshot bench keeps trapezoidal integration and its 2 ns step.
