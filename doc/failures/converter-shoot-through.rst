Shoot-through at pMOS turn-on
=============================

The first converter run at tt (schematic) turned the pMOS on 2.6 ns after qn fell while the nMOS gate was still high, and storage sent 200 mA into the nMOS for about a nanosecond each cycle.
qn_late delayed the nMOS turn-off by 5 ns to balance a level-shifter delay that turned out to be 0.9 ns, so the nMOS path (qn_late and its driver) was slower than the dead-time tap plus the one-shot and pMOS driver.
qn_late now adds 1.1 ns, the nMOS gate falls 1.9 ns after qn and the pMOS gate 1.6 ns after the tap, and the decoder picks taps from the measured sw rise (2.6 ns plus 28.5 pC over the peak current).
