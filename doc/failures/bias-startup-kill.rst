Bias start-up released before the core ran
==========================================

The first start-up injected current into nbias through a pMOS whose gate was charged by a pbias mirror, and the core stayed at about 1 pA after a ramp from 0 V. Because pbias starts at 0 V, that mirror charged the gate during the first microseconds of the ramp and switched the start-up off before the loop had any current. The start-up now pulls pbias down through an nMOS whose gate is lifted by a MIM capacitor to vctl and discharged by an nbias mirror, so it can only end once the core conducts (block bench bias_startup at tt, schematic).
