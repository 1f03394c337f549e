Comparator decision lost to the time step
=========================================

With a 2 um tail the StrongARM decided in about 2 ns, and at the 0.5 ns maximum step the sampler testbench returned the inverted bit for sw 1 mV to 2 mV away from storage. The same testbench at a 0.1 ns maximum step gave the right bit, so the error was numerical. The tail is now 0.42 um by 1 um, which stretches the decision to about 15 ns, and inputs of 0.2 mV and 1 mV now resolve correctly at the 0.5 ns step with trapezoidal integration (block bench sampler at tt, schematic).
