Steady-Boost slow power-up with storage and input charged
.option num_threads=1
.csparam vdd={vdd}
.csparam vstore={vstore}
.include ../circuits/steady_boost.spice

* control rail ramps over 1 ms while the clock runs
vctl_source vctl_in 0 pwl(0 0 1m {vdd})

.include power_up.inc

* ready rises late on the ramp, so two clock edges after it need 1.26 ms
.tran 1n 1.26m 0 1u uic
.end
