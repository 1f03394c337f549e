Search code jumps several steps on a slow clock edge
====================================================

The converter runs (schematic) moved the code from 8 to 0, 7 to 2 or 1 to 8 at single clock edges, at tt as well as at the other corners, so the final band spans three or more codes and the residual window holds cycles far from zero current.
The search bench at fast_hot reproduces it when its 2 ns clock edges are slowed to 5 ns (one missed checkpoint) and to 20 ns (six). In the 20 ns case a flop output left its state while the clock input was still crossing mid-rail and the buffered clock was still low and showed no glitch, then returned after the buffered edge, and a second clkbuf_2 in series did not help. The cause is not found yet.
The fix is not made. The next steps are to find which node moves the flop before its clock, and to give the clock input hysteresis; the settling and residual rows stay listed until then.
