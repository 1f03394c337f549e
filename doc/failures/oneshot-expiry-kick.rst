One-shot pulse shortened by the previous pulse
==============================================

The oneshot_recovery bench at tt (schematic) on the one-shot with its overlap dummy driven from enb gave a width shift of 4.12%. A code 0 pulse that followed the previous one by 1.5 us read 107.6 ns against 112.0 ns rested, and code 8 read 470.8 ns against 482.9 ns, while pulses 200 us apart agreed within 0.1%.
The sink's drain falls with the ramp at expiry and couples a step into nbias, but the dummy on enb returned that charge only when trig fell, so nbias recovered through the bias diode in between and overshot afterwards.
The dummy is now driven from qpb, the inverse of qp from its own small inverter, which moves exactly when the sink's drain does at both ends of the pulse. The same bench then gave 0.20% at tt.
