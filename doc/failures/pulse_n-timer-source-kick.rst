pbias kicked by the wider timer sources
=======================================

With the ramp and threshold sources at 8 by 4 um, pbias fell by 14 mV at the rising clock edge and rose by 11 mV when qn fell at tt, against 7.5 and 5.8 mV with the 2 by 2 um sources, and nbias fell by 10 mV just as the one-shot started (3.8 mV before). The drains of the switched sources step between about 0.9 V and vctl at each qn edge and couple into pbias through the gate overlap, whose width grew from 10 to 40 um. A 3 by 3 um MIM capacitor now hangs from pbias to an inverter driven by qnb, which steps it the other way at each qn edge. The kicks are now 4.5 mV at the clock edge and 0.5 mV at the trip, and nbias moves by 1.5 mV (block bench pulse_n at tt with internal nodes saved, schematic).
