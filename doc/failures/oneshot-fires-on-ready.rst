One-shot fires when ready rises
===============================

In the first converter run at tt (schematic) the one-shot fired at 10.4 us, when the bias raised ready, and the pMOS drained storage into the inductor to -6.5 mA before any nMOS cycle had stored energy.
The dead-time output is high while qn is low, so trig was already high at power-up, and the one-shot started its ramp as soon as its enable went high.
The ramp is now precharged only while trig is low, and it is held expired while trig is high with ready low or block high, so only a fresh trig edge starts a pulse.
