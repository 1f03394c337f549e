Search code jumps several steps on a slow clock edge
====================================================

The converter runs (schematic) moved the code from 8 to 0, 7 to 2 or 1 to 8 at single clock edges, at tt as well as at the other corners, so the final band spans three or more codes and the residual window holds cycles far from zero current.
The search bench at fast_hot reproduces it when its 2 ns clock edges are slowed to 5 ns (one missed checkpoint) and to 20 ns (six). In the 20 ns case the D input, the master and the slave node of one flop all jumped within a single 0.44 ns step while its buffered clock was still low, which a flop cannot do, and the same 20 ns bench steps through the right codes (8, 9, 10, 9) with reltol 1e-5 or 1e-6 instead of 1e-4. The jumps are therefore a wrong solution of the integration over the slow edge, not a fault of the logic.
Not fixed yet. The converter bench still runs with reltol 1e-4 and 5 ns clock edges; the next step is a converter run with a tighter reltol or with a clock input that has hysteresis, so that the cells switch in a short window. The settling and residual rows stay listed until then.
