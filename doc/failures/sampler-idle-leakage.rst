Idle current at fast_hot
========================

The sampler testbench drew 210 nA from vctl between cycles at fast_hot against 3 nA at tt. The logic pMOS were pfet_01v8 at L = 0.15 um, which leaks about 20 nA/um when off at ff and 85 C, and the testbench loads on early and done shared the same supply. The logic pMOS now have L = 0.35 um and the loads have a supply of their own, and the idle current is 3.2 nA at fast_hot (block bench sampler at fast_hot, schematic).
