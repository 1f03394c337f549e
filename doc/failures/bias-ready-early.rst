Ready before the bias current has settled
=========================================

ready rises 17.4, 15.3 and 15.5 us before the bias current is within 5% of its final value at tt, slow_cold and fast_hot (bias_startup, ready_margin_us, schematic, with two lumped gate transistors standing in for pulse_n and the one-shot on nbias and pbias).
With those blocks themselves on the bias lines, the current settles later and ready leads it by more.
The core current overshoots at start-up. At tt it reaches about 580 nA at 9 us, while the rail ramp still lifts the kick node through its capacitor and holds pbias near 0.1 V, and nbias is charged to 0.64 V against its final 0.49 V.
The current then falls back as nbias discharges through its diode, 58 nA at 12 us, 25 nA at 20 us and 21.2 nA at 30 us, so it enters the 5% band only at about 31 us (a copy of the bias_startup deck that saved pbias, nbias, kick and the ready ramp).
The ready timer charges from a half unit of the same overshooting current, so it runs fast through that tail.

A 25 by 25 um ready capacitor in place of 15 by 15 um put ready after settling at every corner, but 60 us into the slow_cold run, after the first clock edge of the benches.
A longer kick device (l = 16 um against 8 um) and a kick-off device four and sixteen times wider changed neither the overshoot nor the settling by more than a microsecond, because the kick lasts as long as the rail ramp lifts it.
No fix is in the circuits. ready must be taken from the settled current itself, or the overshoot removed at its cause, and the item stays open in signoff/pending as ready_settling.
