Oscillation at the trip at fast_hot
===================================

At fast_hot, qn fell after 9.5 us and then oscillated with a period of about 1 ns. After the pull-up was released, det sat at the threshold of the first inverter, and the rising qnb coupled back into det through the gate of the pull-up switch, which closed a loop through qn. The first stage after det is now a Schmitt trigger, followed by two inverters that also give qn a sharp falling edge (block bench pulse_n at fast_hot, schematic).
