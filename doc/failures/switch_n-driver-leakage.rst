Driver leakage at fast_hot
==========================

The switch_n testbench drew 50 pJ from vctl in its 19 us window at fast_hot against 11 pJ at tt. A pfet_01v8 at L = 0.15 um leaks about 20 nA/um when off at ff and 85 C, and the last driver stage holds 250 um of pMOS off for most of the cycle. Every pull-up in the driver is now a pfet_01v8_hvt, which leaks about 0.035 nA/um there, and the driver draws 12.9 pJ in the same window with an idle current of 2.4 nA (block bench switch_n at fast_hot, schematic).
