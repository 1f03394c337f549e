qn_late pulse during power-up
=============================

qn_late rose for about 250 ns while vctl passed 0.74 V during the ramp, with ready still low. The long-channel delay chain settled later than the rest of the logic, so the delayed copy of qn was briefly high and the OR passed it. ready is now an input of the output gate, so qn_late is held low until the bias reports ready (block bench pulse_n at tt, schematic).
