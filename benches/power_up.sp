Steady-Boost power-up with storage and input charged
* klu, because it solves the large matrix of the kit cells about a fifth faster than the default
.option num_threads=1 klu
.csparam vdd={vdd}
.csparam vstore={vstore}
.include ../circuits/steady_boost.spice

* control rail ramps over 10 us while the clock runs
vctl_source vctl_in 0 pwl(0 0 10u {vdd})

.include power_up.inc

* the first clock edge after ready is at 50 us and its switching ends about 15 us later,
* so the run stops before the falling edge at 150 us
.tran 1n 140u 0 1u uic
.end
