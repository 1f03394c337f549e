One-shot pulse depends on the simulation step
=============================================

The same one-shot gave 451 ns at code 8 with a 50 ns maximum step and 479 ns with a 2 ns step in the block bench at tt (schematic). The ramp current comes from a weak-inversion mirror, so the small error that a long step leaves on nbias and on the ramp charge moves the current by several percent. The one-shot bench sets a 2 ns maximum step, where reltol of 1e-3, 1e-4 and 1e-5 agree within 0.3 ns, and any bench that times the one-shot must do the same.
