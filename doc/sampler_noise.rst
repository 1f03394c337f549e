Sampler input noise
===================

The sampler resets both attenuator outputs to vcm while qp is high, lets them follow sw and vst_ctl once qp falls, and strobes the StrongARM after gate_up rises. Its noise, referred to its input (sw against vst_ctl), has two parts. The first is the kT/C charge that the reset switches leave on the attenuator capacitors as they open. The second is the StrongARM's own noise, integrated over its integration phase. Both are divided by the attenuation to refer them to sw, and the total is their root-sum-square.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from .noise at fixed operating points, not a simulation of the clocked sampler.

Method
------

The sampler_noise bench runs the sampler on the real bias block, with the bias lines, early and done loaded by the input devices of the next stages. In the models configuration the sampler carries its layout key, so the bench simulates its extracted cell and the bias from its schematic. The nets that the bench probes inside the sampler (xs, xr, outp, outm, strobe) keep their schematic names in the extracted netlist.

The bench makes these runs in one deck:

1. A short transient of two reset and strobe cycles. A 100 mV step of sw after the reset has opened gives the attenuation. A 1 mV step with the driver's timing gives the integration time, from the strobe rising through half the rail to the output common level falling one latch pMOS threshold below vctl, where regeneration takes over. The threshold is read from a copy of the latch pMOS at the same corner. The noise bandwidth is 1/(2T) for an integration time T.
2. The kT/C part is .noise of xs against xr at the reset operating point (qp high, strobe off), integrated from 1 Hz to 100 GHz.
3. The comparator part is .noise of outp against outm at the decision point: reset open, strobe on, the attenuator outputs held at vcm through 1 GΩ and the latch outputs held at vctl through 1 Ω, both noiseless. The input pair then drives the latch nMOS in saturation, as it does through the integration phase. The output density is divided by the gain from xs against xr, taken from an AC run with sw and vst_ctl in antiphase, and integrated from 1 Hz to the noise bandwidth. Flicker noise from 1 Hz, some 5000 decisions, is counted as noise and not as offset.

A res_high_po resistor in the same deck is checked against a plain resistor of the same value, because the bias resistor's noise reaches vcm. It gave a ratio of 1.000 at every corner.

Results
-------

.. list-table:: ``signoff sim signoff/steady_boost.toml sampler_noise --corner CORNER``, sampler extracted, bias schematic
   :header-rows: 1

   * - Corner
     - Attenuation
     - Integration time (ns)
     - Noise bandwidth (MHz)
     - kT/C (µV rms)
     - Comparator (µV rms)
     - Total at sw (µV rms)
   * - tt
     - 0.512
     - 12.0
     - 41.6
     - 210
     - 396
     - 448
   * - slow_cold
     - 0.519
     - 18.9
     - 26.5
     - 169
     - 262
     - 311
   * - fast_hot
     - 0.502
     - 13.6
     - 36.7
     - 252
     - 542
     - 598

The project row sampler_noise holds the total to at most 1.5 mV rms at every corner. That is a tenth of the specification's 15 mV offset limit, so that noise cannot move a sample across that limit by more than a tenth of it. Every corner meets it with a margin of more than two.

The comparator part dominates. It is largest at fast_hot, where the pair's transconductance is lowest. The schematic at tt gives 537 µV in total (the same bench with ``--schematic``), because without wiring capacitance its integration phase lasts 6.0 ns and its noise bandwidth is twice as wide.

Limits of the estimate
----------------------

The figure depends on the operating point chosen for the comparator. In earlier versions of the bench, a latch left free at its balance point put the input pair in triode (its drains at 0.18 V at tt) and gave 749 µV for the comparator at tt. Latch outputs held one pMOS threshold below vctl gave the same 396 µV at tt but put the pair in triode at slow_cold. The bench therefore holds the outputs at vctl, where the pair stays in saturation at every corner. The noise of the sw source, the kick-back of the strobe and the noise of the regeneration phase are not part of the estimate.
