One-shot precharge kicks nbias when trig falls
==============================================

The copy of the oneshot_recovery deck that saves the ramp and nbias showed nbias 7.6 mV high 2 ns after trig fell at tt (extracted). The precharge pMOS turned on with trig, about 1 ns before en fell, so the ramp charged sinkd to 0.24 V through the sink switch that was still closed, and the sink took about 50 ns to discharge it again. Whatever part of that kick was left at the next trigger moved the next pulse.
In the second resizing of the drawn one-shot the precharge ran through a second pMOS in series, driven from a copy of en delayed by two inverters, so it started only after the sink switch had opened. The same deck then showed nbias within 0.05 mV above its rest level and sinkd below 1 mV when trig fell, at tt and slow_cold.
The one-shot in the tree keeps its single precharge device, and its schematic meets one_shot_recovery with it (0.20% at tt).
