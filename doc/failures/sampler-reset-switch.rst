Attenuator reset too weak at vcm
================================

At slow_cold the sampler read sw 5 mV below storage as early = 1, and the attenuator outputs stood near 0.66 V instead of 0.8 V when qp fell. A switch gated from vctl cannot pass vcm there, because at 1.25 V and -20 C a 1 um nMOS with its gate at vctl measures about 9 Gohm at 0.8 V and a 1 um pMOS with its gate at 0 V about 1.6 Mohm. The reset is now an nMOS whose gate is level-shifted to vst_ctl, about 8 kohm at slow_cold, and the outputs match to better than 0.01 mV at the end of qp at all three corners (block bench sampler at slow_cold, schematic).
