Logic leakage at fast_hot
=========================

pulse_n drew 280 nW at fast_hot against 15 nW at tt. A pfet_01v8 of 0.84 um by 0.15 um leaks about 16 nA when off at ff and 85 C, and the block held about eight of them off at any time. Every logic pMOS now has L = 0.35 um, which leaks about 2 pA there, and the block draws 28 nW at fast_hot (block bench pulse_n at fast_hot, schematic).
