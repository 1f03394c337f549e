One-shot pulse moved by floating nodes beside the ramp
======================================================

On the drawing with every unit on a net of its own, the oneshot_recovery bench at tt (extracted) gave a width shift of 0.605%. The code 0 pulse 1.5 us after the first read 107.59 ns against 107.19 ns from the operating point, at the 1 ns step.
A copy of the deck that also saved the ramp and the nodes beside it showed the ramp 1.8 mV higher just after the start of the second pulse. The node between the trig device and the readyb and block devices of the kill stack sat at 0.087 V before the second pulse and at 0.005 V at the operating point, and the ramp shared charge with it at every trigger. The node between the regenerative pull-down and its enable sat at 0.47 V and 0.007 V.
In that drawing kill and regeneration were then decoded in small gates of their own, each reaching the ramp through one nMOS with a driven gate, and the same bench gave 0.293, 0.503 and 0.264% at tt, slow_cold and fast_hot.
The one-shot in the tree keeps its stacks, and its schematic meets one_shot_recovery with them (0.20% at tt).
