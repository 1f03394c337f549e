Search code jumps several steps on a slow clock edge
====================================================

The converter runs (schematic) moved the code from 8 to 0, 7 to 2 or 1 to 8 at single clock edges, at tt as well as at the other corners, so the final band spans three or more codes and the residual window holds cycles far from zero current.
The search bench at fast_hot reproduces it when its 2 ns clock edges are slowed to 5 ns (one missed checkpoint) and to 20 ns (six), and the code bits change while the clock input is still crossing mid-rail, before the buffered clock has switched, which points at glitches of the clock buffer fed from the 1 kohm source; a second clkbuf_2 in series did not help.
The fix is not made yet. A clock input with hysteresis ahead of the search logic is the next step, and the settling and residual rows stay listed until it is in.
