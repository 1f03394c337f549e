Model without the leakage of the timing core
============================================

The first parameter set took the one-shot's energy only over its pulses and the dead-time delay's only over one qn pulse, so neither block's leakage between pulses reached the model. At fast_hot the one-shot leaks 215 nW and the delay line 100 nW, and the model read a controller power of 0.31 uW and 92.14% against 0.64 uW and 88.87% in the converter bench (CI run at 1622a18). The timing_idle deck now times both blocks at rest after a pulse, on the real bias, and the model bench adds their leakage to the idle power, which gives 0.63 uW and 90.28% at fast_hot (model bench, signoff sim at fast_hot). At tt both leak about 1.4 nW together, and the figures there did not move.
