Switching-node charge timed from the start of the current edge
==============================================================

The switch_node deck timed sw from the start of a 1 ns current edge to its arrival at storage and read 36.96 pC at tt. Half of the edge carries no charge, which added 4 pC. The edge is now 0.1 ns, and half of it is taken off the time, which gives 33.04 pC (switch_node, run by the model bench at tt, schematic switches, extracted sampler). The same deck first ran with a 0.5 ns largest step through the 40 us bias start-up and took two minutes. A 20 ns largest step with a breakpoint at the current edge gives the same figures in 8 s.
