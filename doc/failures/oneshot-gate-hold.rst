One-shot source gates held through the off phase
================================================

The first comparator one-shot held the gates of its ramp sources (pgate) on a 0.45 pF capacitor while trig was high, and let them follow pbias while trig was low, so that the sources' own switching stayed off the shared pbias.
The block benches raise trig for about 1.3 us at a time, and there the one-shot met its table.
In the converter, trig rises a dead time after qn falls and stays high until the next clock edge, about 186 us later.
Over that time pgate drifted to 1.33 V at tt, and when trig fell at the next clock edge the hold capacitor was switched back onto pbias and lifted it from 0.45 V to 0.63 V within 0.1 us and to 0.74 V within 2 us.
The bias fell into its off state, pulse_n never expired, qn stayed high until the clock fell, and the one-shot then held the pMOS on for 100 us, with the inductor current reaching -39 mA (converter bench at tt, extracted one-shot, revision 675ca91, 2 cycles with pbias, pgate and trig saved).

The hold now follows run, so pgate is isolated only while the ramp runs and follows pbias at every other time.
With it pbias stays within 3 mV of 0.45 V through the clock edge and τN is 13.9 us in the same run, while run falling still kicks pbias by about 19 mV for less than 0.5 us after each pulse.
Benches that hold trig for a pulse's length only cannot show such a drift, so the one-shot's benches are no substitute for the converter on this point.
