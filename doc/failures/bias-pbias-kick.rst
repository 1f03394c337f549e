pbias disturbed by the pulse_n timer switches
=============================================

pbias moved by 8 mV when clk rose and by 5 mV when qn fell, which changes a weak-inversion mirror by 15 to 25% just as the one-shot starts. The drain of the pulse_n charge mirror swings by almost a volt when its switch opens or closes and couples into pbias, which had only gate capacitance. A first fix of 1 pF on pbias and 0.5 pF on nbias slowed the start-up to 15 us and let ready rise during the current overshoot, so the final design uses 0.5 pF on pbias to vctl, a weaker start-up device (L = 8 um) and half a unit current for the ready ramp, which leaves kicks of 1 to 2.5 mV (block benches pulse_n and bias_startup at tt, schematic).
