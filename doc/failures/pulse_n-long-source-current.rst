Timer sources of 6 by 6 um
==========================

Ramp and threshold sources of 6 by 6 um, chosen to keep the unit's W/L of one, gave τN of 8.1 us at tt. A DC comparison under the bias diode showed that they carry 0.47 of a unit, because the kit's pMOS passes less current per square at long channels. The ratio of ramp to threshold was kept, but the head start is a fixed voltage, so it stood for twice the time. The same comparison gave 0.90 of a unit for 8 by 4 um (0.83 at ss and 0.94 at ff), which is the size taken, with the head-start capacitor grown from 5.5 to 5.7 um square to bring τN back to 13.7 us at tt (block bench pulse_n and a DC comparison at tt, slow_cold and fast_hot, schematic).
