One-shot pulse shortened by the previous pulse
==============================================

A one-shot with its own bias, triggered five times 1.5 us apart at tt (schematic), gave 484.5 ns at code 8 for the first pulse and 461.0 ns for the fifth. The sink drain falls with the ramp at expiry and pulled nbias down by 8 mV, while the overlap dummy on enb gave that charge back only when trig fell, so nbias recovered through the bias diode in between and overshot afterwards. The dummy is now driven from the inverse of qp, which moves exactly when the sink drain does, and the same five pulses stay within 0.1%.
