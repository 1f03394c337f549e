One-shot pulse depends on the simulation step
=============================================

The same one-shot gave 451 ns at code 8 with a 50 ns maximum step and 479 ns with a 2 ns step in the block bench at tt (schematic). The ramp current comes from a weak-inversion mirror, so the small error that a long step leaves on nbias and on the ramp charge moves the current by several percent. The one-shot bench sets a 2 ns maximum step with trapezoidal integration, where reltol of 1e-3, 1e-4 and 1e-5 agree within 0.3 ns.

A 20 ns step still shortened the pulse with gear integration and reltol 1e-4. The oneshot_recovery bench at tt (schematic) gave 111.3 ns at code 0 with a 1 ns step and 110.9 ns with a 20 ns step, a spread of 0.47% against the 0.5% allowed, while the spread between triggers 1.5 us and 200 us apart was at most 0.15%. With trtol 1 in place of the default 7 the same bench gave 0.20%, so the recovery bench and core_yield set trtol 1 wherever they cap the step at 20 ns.
core_yield has since gone back to the default trtol, because its row judges only the order of the widths, which trtol 1 moved by at most 0.31% (Mismatch, section Timing-core yield).
