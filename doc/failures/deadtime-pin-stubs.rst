Dead-time taps slowed by the pin stubs of the row layout
========================================================

With the delay line in four rows of two stages, each row routed in its own channel, the extracted taps were 4.8 to 26.0 ns at tt against 2.0 to 16.0 ns on the schematic (block bench deadtime_taps, extracted). Every pin reaches its track through a met1 stub of 1.5 to 5 um beside the stubs of its neighbours, which costs 1 to 1.5 fF a pin (gm, with two pins, carries 3.0 fF), while the stages 3 to 6 are set by gates of a few femtofarads and add only 0.45 to 0.55 ns each on the schematic. Widening the track pitch from 0.42 to 0.9 um changed the total by less than 5%, so the aim needs devices that share diffusion and join on li within each stage, or a delay line whose own loads are several times larger.
