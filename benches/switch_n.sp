switch_n testbench: one on pulse, free ring, then damping
.option num_threads=1
.param tstart=1u ton=13.7u tdamp=1u

* supplies
vctl vctl 0 {vdd}
vstore store 0 {vstore}
rstore store vst 1
cstore vst 0 100n

* input side and inductor
vin vin 0 60m
cin vin 0 10u
lind vin lmid 100u
rind lmid lsense 0.3
vsense lsense sw 0
csw sw 0 15p

* drive through 1 kohm with 5 ns edges
von ondrv 0 pulse(0 {vdd} {tstart} 5n 5n {ton} 1)
ron ondrv on 1k
vdamp dampdrv 0 pulse(0 {vdd} {tstart+ton+tdamp} 5n 5n 2.5u 1)
rdamp dampdrv damp 1k

xdut on damp sw vin vctl 0 switch_n
* pmos side held off
xpsw 0 sw vst vst gate_up vctl 0 switch_p

.save v(sw) v(vin) v(on) v(damp) v(xdut.gate) i(vsense) i(vctl)
.csparam vdd={vdd}
.csparam tstart={tstart}
.csparam ton={ton}
.tran 0.2n 19u 0 1n

.control
run
let tend = tstart + ton
let tlast = tend - 1u

let ipk = -1
meas tran ipk max i(vsense) from=$&tstart to=$&tend
if ipk > 0
  let ipk_ma = ipk*1e3
  echo "ipeak_ma = $&ipk_ma"
else
  echo "error: inductor peak current not found"
end

let vmean = -1
let imean = -1
meas tran vmean avg v(sw) from=$&tlast to=$&tend
meas tran imean avg i(vsense) from=$&tlast to=$&tend
if vmean > 0 and imean > 0
  let ron_ohm = vmean/imean
  echo "ron_ohm = $&ron_ohm"
else
  echo "error: on-state voltage or current not found"
end

* switch gate edges
let ton = -1
let toff = -1
meas tran ton trig v(on) val=$&vdd/2 rise=1 targ v(xdut.gate) val=$&vdd/2 rise=1
meas tran toff trig v(on) val=$&vdd/2 fall=1 targ v(xdut.gate) val=$&vdd/2 fall=1
if ton > 0 and toff > 0
  let t_on_ns = ton*1e9
  let t_off_ns = toff*1e9
  echo "t_on_ns = $&t_on_ns"
  echo "t_off_ns = $&t_off_ns"
else
  echo "error: switch gate edges not found"
end

let error = abs(v(sw) - v(vin))
let tdamp = -1
let tquiet = -1
meas tran tdamp when v(damp)=$&vdd/2 rise=1
meas tran tquiet when error=10m fall=last
if tdamp > 0 and tquiet > tdamp
  let settle_ns = (tquiet - tdamp)*1e9
  echo "settle_ns = $&settle_ns"
else
  echo "error: damped settling not found"
end

let qctl = 1
meas tran qctl integ i(vctl) from=0 to=19u
if qctl < 0
  let vctl_energy_pj = -qctl*vdd*1e12
  echo "vctl_energy_pj = $&vctl_energy_pj"
else
  echo "error: vctl charge not found"
end

* idle current with the damper closed
let iidle = 1
meas tran iidle avg i(vctl) from=17u to=18u
if iidle < 0
  let vctl_idle_na = -iidle*1e9
  echo "vctl_idle_na = $&vctl_idle_na"
else
  echo "error: idle current not found"
end
.endc
.end
