Timing core delays doubled by routing load
==========================================

Extracted at tt, the dead-time taps were 4.8 to 26.0 ns against 2.0 to 16.0 ns on the schematic, and the sampler's strobe delay was 20.6 ns against 10.4 ns (block benches deadtime_taps and sampler, extracted).
Every node of the delay line and of the strobe delay carried 4 to 13 fF of stubs and tracks, which is two to three times the gates that the schematic put on those nodes, and a drawn source or drain of 0.48 um against the 0.29 um of the schematic's ad and pd added a little more.
The coupling between a stage's input and output stubs counts twice, because the two nodes move in opposite directions.
Narrowing the met1 stubs to minimum width removed only 6 to 8% of the routing load.
The delay devices were then sized on the extracted cells: the slow nMOS are shorter, stage 1 is a plain inverter pair, the fast pMOS, the multiplexer pairs and the gate are wider, and the strobe-delay channels are 0.75 um long in place of 1.5 um.
The drawn taps are now within 8% of the previous schematic at tt, and the strobe delay within 16% at every corner, but the taps still spread more over the corners than the schematic's (up to 21% long at slow_cold, 12% short at fast_hot). The extracted wiring is the same at every corner, so that spread is not the wiring following a capacitance corner, and its cause is not traced.
