Steady-Boost converter at the 60 mV matched point
* klu, because it solves the large matrix of the kit cells about a fifth faster than the default
.option num_threads=1 klu
.csparam vdd={vdd}
.csparam vstore={vstore}
.include ../circuits/steady_boost.spice

* control rail
vctl_source vctl_in 0 {vdd}

.include board.inc


* stiff load, 2 kohm to a source 16 mV below vstore
vm_load vst load_top 0
rload load_top load_return 2k
vload load_return 0 {vstore - 0.016}

.save v(clk) v(vin) i(vm_gen) i(vm_cin) i(vm_l) v(vst) i(vm_load) i(vm_store)
.save v(vctl) i(vm_ctl) v(vst_ctl) i(vm_stctl) v(xdut.xswp.gate) v(xdut.qp) v(sw) v(xdut.early)
.save v(code0) v(code1) v(code2) v(code3)

* 12 whole cycles after the first clock edge at 50 us, because the walk from code 8 takes
* six cycles at slow_cold, and a window of 6 settled cycles follows it
.tran 1n 2.455m 0 1u uic

.control
run
let clk = v(clk)
let vin = v(vin)
let igen = i(vm_gen)
let icin = i(vm_cin)
let il = i(vm_l)
let vst = v(vst)
let iload = i(vm_load)
let istore = i(vm_store)
let vctl = v(vctl)
let ictl = i(vm_ctl)
let vstctl = v(vst_ctl)
let istctl = i(vm_stctl)
let gate = v(xdut.xswp.gate)
let qp = v(xdut.qp)
let sw = v(sw)
let early = v(xdut.early)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata converter.dat clk vin igen icin il vst iload istore vctl ictl vstctl istctl gate qp sw early code0 code1 code2 code3
rusage time
.endc
.end
