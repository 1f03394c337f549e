switch_p testbench: power-up with storage charged, then two 500 ns pulses
.option num_threads=1
.param tramp=10u tfirst=12u tpulse=500n tperiod=2u iload=8m

* supplies
* vctl ramps from 0 v while storage is already charged
vctl vctl 0 pwl(0 0 {tramp} {vdd})
vstore store 0 {vstore}
rstore store vst 1
cstore vst 0 100n
vstctl vst_ctl 0 {vstore}

* switching node
* the current source stands in for the inductor while the pmos conducts
csw sw 0 15p
rsw sw vst 100k
iind 0 sw pulse(0 {iload} {tfirst+50n} 5n 5n {tpulse-100n} {tperiod})

* drive through 1 kohm with 2 ns edges
von ondrv 0 pulse(0 {vdd} {tfirst} 2n 2n {tpulse} {tperiod})
ron ondrv on 1k

xdut on sw vst vst_ctl gate_up vctl 0 switch_p

* next stage, sampler at qp and gate_up
vcmsrc vcmdrv 0 0.8
rvcm vcmdrv vcm 100k
vctlsampler vctlsampler 0 pwl(0 0 {tramp} {vdd})
xsampler sw vst_ctl on gate_up vcm early done vctlsampler 0 sampler

.save v(sw) v(vst) v(on) v(xdut.gate) v(gate_up) i(vctl) i(vstctl)
.csparam vdd={vdd}
.csparam vstore={vstore}
.csparam tramp={tramp}
.csparam tfirst={tfirst}
.csparam tpulse={tpulse}
.csparam tperiod={tperiod}
* steps of up to 5 ns. the truncation check keeps them short through each edge
.tran 0.1n 15u 0 5n

.control
run
let gate = v(xdut.gate)
let half = vstore/2

* power-up
let gmin = -1
meas tran gmin min gate from=0 to=$&tfirst
if gmin > 0
  echo "gate_min_powerup_v = $&gmin"
else
  echo "error: gate minimum during power-up not found"
end

* on-resistance in the middle of the pulse
let tmid1 = tfirst + 150n
let tmid2 = tfirst + 350n
let vsw = -1
let vstm = -1
meas tran vsw avg v(sw) from=$&tmid1 to=$&tmid2
meas tran vstm avg v(vst) from=$&tmid1 to=$&tmid2
if vsw > 0 and vstm > 0
  let ron_ohm = (vsw - vstm)/8m
  echo "ron_ohm = $&ron_ohm"
else
  echo "error: on-state voltages not found"
end

* edges
let ton = -1
meas tran ton trig v(on) val=$&vdd/2 td=$&tfirst rise=1 targ gate val=$&half td=$&tfirst fall=1
if ton > 0
  let t_on_ns = ton*1e9
  echo "t_on_ns = $&t_on_ns"
else
  echo "error: turn-on delay not found"
end
let toff = -1
meas tran toff trig v(on) val=$&vdd/2 td=$&tfirst fall=1 targ gate val=$&half td=$&tfirst rise=1
if toff > 0
  let t_off_ns = toff*1e9
  echo "t_off_ns = $&t_off_ns"
else
  echo "error: turn-off delay not found"
end
let tup = -1
meas tran tup trig gate val=$&half td=$&tfirst rise=1 targ v(gate_up) val=$&vdd/2 td=$&tfirst rise=1
if tup > 0
  let t_gate_up_ns = tup*1e9
  echo "t_gate_up_ns = $&t_gate_up_ns"
else
  echo "error: gate_up delay not found"
end

* energy of the second pulse
let twin1 = tfirst + tperiod - 500n
let twin2 = tfirst + 2*tperiod - 500n
let qst = 1
let qctl = 1
meas tran qst integ i(vstctl) from=$&twin1 to=$&twin2
meas tran qctl integ i(vctl) from=$&twin1 to=$&twin2
if qst < 0
  let vst_ctl_energy_pj = -qst*vstore*1e12
  echo "vst_ctl_energy_pj = $&vst_ctl_energy_pj"
else
  echo "error: vst_ctl charge not found"
end
if qctl < 0
  let vctl_energy_pj = -qctl*vdd*1e12
  echo "vctl_energy_pj = $&vctl_energy_pj"
else
  echo "error: vctl charge not found"
end

* idle currents between pulses
let twait1 = tfirst + tperiod - 1u
let twait2 = tfirst + tperiod - 100n
let iidlest = 1
let iidlectl = 1
meas tran iidlest avg i(vstctl) from=$&twait1 to=$&twait2
meas tran iidlectl avg i(vctl) from=$&twait1 to=$&twait2
if iidlest < 0 and iidlectl < 0
  let vst_ctl_idle_na = -iidlest*1e9
  let vctl_idle_na = -iidlectl*1e9
  echo "vst_ctl_idle_na = $&vst_ctl_idle_na"
  echo "vctl_idle_na = $&vctl_idle_na"
else
  echo "error: idle currents not found"
end
.endc
.end
