Nanosecond delays lost to the time step
=======================================

The pulse_n testbench first reported a qn_late falling delay of 0 ns. With default tolerances and tmax of 50 ns, ngspice placed the whole cascade from the slow det crossing to qn_late inside one time step of several nanoseconds. The testbench now uses method=gear, trtol=1 and reltol=1e-4, which resolve the 5 ns delay for an extra cost of a few seconds (block bench pulse_n at tt, schematic).
