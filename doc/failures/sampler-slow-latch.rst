Sampler decided late at slow_cold on the drawn cell
===================================================

The converter with the drawn sampler at slow_cold (10 cycles, `signoff sim signoff/steady_boost.toml converter --corner slow_cold`, deadtime and sampler extracted) set the bit to early 315, 594 and 1185 ns after the one-shot ended, which the measurement counts as three changes outside the strobe window.
The sampler bench at slow_cold on the drawn cell showed the cause: after the strobe, dp and dm fell to 0 V within 25 ns, but outp and outm hung together near 0.6 V and parted only after about 220 ns (done 261 ns after the strobe, against 25 ns on the schematic).
At 1.25 V, ss and -20 C the standard latch devices leave no room for both halves to conduct, so the latch regenerates in weak inversion, and the routing load of the drawn cell slows it further.
The four latch devices are now low-vt devices (nfet_01v8_lvt and pfet_01v8_lvt), drawn with their lvtn implant.
At 1 by 0.35 um, done followed the strobe by 65, 37 and 26 ns at slow_cold, tt and fast_hot on the drawn cell (sampler bench, extracted), but 30 mismatch samples at tt spread the offset to 13.1 mV worst and 16.8 mV at three sigma (sampler_offset, extracted).
At 2 by 0.5 um, done follows the strobe by 68, 39 and 28 ns, and the offset stays within 7.3 mV worst and 10.7 mV at three sigma over the same 30 samples.
Standard devices at 1 by 0.3 um on the drawn cell gave 17 mV worst over those samples.
The cell passes DRC and LVS (`signoff run signoff/sampler.toml`).
