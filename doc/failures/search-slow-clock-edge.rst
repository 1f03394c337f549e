Cell latches flipped by the first step of an event
==================================================

The converter runs (schematic) moved the search code by several steps at single cycles, at tt as well as at the other corners, and the sampler's early output toggled about 1 us before nMOS turn-off.
The search bench at fast_hot reproduces it with slow clock edges: with 20 ns edges one flop's D input, master and slave node jumped together within a single 0.44 ns step while its buffered clock was still low.
In the 3-cycle converter at tt the flips came at 12.93 us and 13.35 us after the clock edge, in the first step of about 1 to 4 ns that followed an idle step of about 400 ns.
The truncation-error check compares each charge with its two previous points, so a latch that lands in its other state within a short step after a long one looks like a smooth change and is accepted, and ngspice's default charge tolerance (1e-14 C) lies above the charge of a cell's internal node in any case.
The converter and power-up benches now carry a time-step guard in the board network: a source connected to nothing whose breakpoints lie 20, 10 and 5 ns before each clock edge and every 50 ns from 11.5 to 15.5 us after the rising edge, which covers nMOS turn-off, pMOS turn-off and the sample at every corner.
A 4-cycle converter at tt then stepped 8, 7, 6 and 7 with no jump, at about the same cost per cycle (about 1,730 accepted points a cycle against 1,450), and 16-cycle runs at the three corners walked one code a cycle into two-code bands.
A charge tolerance of 1e-16 C gave the same codes at twice the cost and is not used.
The guard lowers the rate of these flips but does not remove them: with the guard widened to 17.5 us and a revised one-shot, the 14-cycle converter at tt went from code 6 to 15 in cycle 7, and the sampler's latches still flip (see the note on sampler latch flips).
In the converter at slow_cold on the present circuits (12 cycles, drawn deadtime and sampler, clean-clone CI run under ``taskset -c 0,1``), bit 2 of the code fell from 1.25 V to 0 V within one 9.3 ns step, 190 ns after the falling clock edge of cycle 2, following a step of 40 ns, so the code went from 6 to 2 and the window was void.
The guard now also places a breakpoint every 20 ns for 0.5 us after the falling clock edge, where the flops' masters open and the steps had grown unchecked. The same converter at the three corners then walked one code a cycle into its band (8 7 6 5 4 3 2 3 2 3 2 3 at slow_cold).
