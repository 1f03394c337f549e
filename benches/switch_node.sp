Switching node: charge from the input level to storage, and the two body-diode drops
.option num_threads=1
.param ipeak=8m tedge=0.1n
.csparam vstore={vstore}
.csparam ipeak={ipeak}
.csparam tedge={tedge}

* control rail from 0 V, so the bias starts as in use
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vctl 10
vstore vst 0 {vstore}
vin vin 0 60m

* both switches off, the sampler and the board capacitance on sw
vonn onn 0 0
vdamp dampdrv 0 pwl(0 0 1u 0 1.005u {vdd} 39.9u {vdd} 39.905u 0)
rdamp dampdrv dampn 1k
vqp qp 0 0
xbias nbias pbias vcm ready vctl 0 bias
xswn onn dampn sw vin vctl 0 switch_n
xswp qp sw vst vst gate_up vctl 0 switch_p
xsamp sw vst qp gate_up vcm early done vctl 0 sampler
csw sw 0 15p
* search logic input on early and done
xlen earlyload early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlep earlyload early vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldn doneload done 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp doneload done vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* the damper holds sw at the input level until 39.9 us, after the bias has settled. the
* peak current then charges sw from 40 us, and is reversed through the nmos diode
iinductor 0 sw pwl(0 0 40u 0 {40u+tedge} {ipeak} 40.2u {ipeak} {40.2u+2*tedge} {-ipeak} 40.6u {-ipeak} {40.6u+tedge} 0)

.save v(sw)
* the long step before the current starts is safe, because the breakpoint at 40 us
* restarts the step control before sw moves
.tran 0.1n 40.6u 0 20n uic

.control
run
let tstart = 40u
let tarrive = -1
meas tran tarrive when v(sw)=$&vstore rise=1 td=$&tstart
if tarrive > tstart
  let switch_charge_pc = (tarrive - tstart - tedge/2)*ipeak*1e12
  echo "switch_charge_pc = $&switch_charge_pc"
else
  echo "error: sw did not reach storage"
end
let vtop = -1
meas tran vtop avg v(sw) from=40.15u to=40.2u
if vtop > vstore
  let pmos_diode_drop_v = vtop - vstore
  echo "pmos_diode_drop_v = $&pmos_diode_drop_v"
else
  echo "error: pmos diode did not conduct"
end
let vbottom = 1
meas tran vbottom avg v(sw) from=40.55u to=40.6u
if vbottom < 0
  let nmos_diode_drop_v = -vbottom
  echo "nmos_diode_drop_v = $&nmos_diode_drop_v"
else
  echo "error: nmos diode did not conduct"
end
.endc
.end
