Steady-Boost slow power-up with storage and input charged
* klu, because it solves the large matrix of the kit cells about a fifth faster than the default
.option num_threads=1 klu
.csparam vdd={vdd}
.csparam vstore={vstore}
.include ../circuits/steady_boost.spice

* control rail ramps over 1 ms while the clock runs
vctl_source vctl_in 0 pwl(0 0 1m {vdd})

.include power_up.inc

* ready rises late on the ramp, and the first cycle at the full rail starts at the clock
* edge of 1.05 ms, so the run stops before the falling edge at 1.15 ms
.tran 1n 1.14m 0 1u uic
.end
