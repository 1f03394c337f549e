Ramp head start lost in the pmos switch
=======================================

A MIM capacitor on tsrc was meant to give the ramp about 2.3 us of head start, but it gave 0.75 us, and the effect was smallest at slow_cold, where it was needed most. The ramp switch xtsw has its gate at 0 V and stops conducting once tsrc falls to a pmos threshold, so the charge passed was Cinj times vctl minus that threshold. The capacitor now hangs from its own node inj, which a separate unit source lifts to vctl while qn is high and enb clears with the ramp (block bench pulse_n with internal nodes saved, tt and both corners, schematic).
