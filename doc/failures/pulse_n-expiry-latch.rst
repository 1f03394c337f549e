Expiry latch flipped at the clock falling edge
==============================================

With a NAND set-reset latch holding the expiry, qn gave a second pulse of 1.4 ns at every falling clk edge. The latch was cleared by the same edge that disabled qn and was bistable while enabled, so a large time step let it settle in the running state before enb had risen. The latch was removed: the ramp now stops and holds just above the trip, and the det pull-up is released, so the expired state has a single DC solution (block bench pulse_n at tt, schematic).
