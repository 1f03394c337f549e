bias start-up from a cold control rail
.option num_threads=1
.param tramp=10u tstop=300u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vctl 10
vbias vctl vctlb 0
xdut nbias pbias vcm ready vctlb 0 bias

* next-stage mirrors
xnload nsink nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnload vctl nsink 0
xpload psrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpload psrc 0 0

* gate load of the blocks on the bias lines
* pulse_n hangs about 215 um2 of pmos gate on pbias and the one-shot about 275 um2
* of nmos gate on nbias, which slow the start-up
xpgates vctl pbias vctl vctl sky130_fd_pr__pfet_01v8 w=16 l=13.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xngates 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=18.3 ad=4.35 as=4.35 pd=30.58 ps=30.58

.save v(vctl) v(ready) v(vcm) i(vpload) i(vbias)
.csparam vdd={vdd}
.csparam tstop={tstop}
.tran 10n {tstop} 0 0.2u uic

.control
run
let t90 = -1
meas tran t90 when v(vctl)=$&vdd*0.9 rise=1
let ifinal = -1
let tavg = tstop - 20u
meas tran ifinal avg i(vpload) from=$&tavg to=$&tstop
* a core that never started leaves picoamps, so ask for at least 1 nA
if t90 > 0 and ifinal > 1e-9
  let ihigh = ifinal*1.05
  let ilow = ifinal*0.95
  let thigh = 0
  let tlow = 0
  * a bound that is never crossed leaves its time at 0
  meas tran thigh when i(vpload)=$&ihigh cross=last
  meas tran tlow when i(vpload)=$&ilow cross=last
  let tout = max(thigh, tlow)
  let startup = (tout - t90)*1e6
  let settled = tout
  * settled before the rail reached 90%
  if startup < 0
    let startup = 0
  end
  echo "startup_us = $&startup"
  let ina = ifinal*1e9
  echo "ibias_na = $&ina"
else
  echo "error: supply 90% point not found or the core did not start"
end

let tready = -1
meas tran tready when v(ready)=$&vdd*0.5 rise=1
if tready > 0 and t90 > 0
  let readyus = (tready - t90)*1e6
  echo "ready_us = $&readyus"
  if ifinal > 1e-9
    let margin = (tready - settled)*1e6
    echo "ready_margin_us = $&margin"
  end
else
  echo "error: ready never rose"
end

let vcmfinal = -1
meas tran vcmfinal avg v(vcm) from=$&tavg to=$&tstop
if vcmfinal > 0
  echo "vcm_v = $&vcmfinal"
else
  echo "error: vcm not found"
end

let ibias = -1
meas tran ibias avg i(vbias) from=$&tavg to=$&tstop
if ibias > 0
  let pnw = ibias*vdd*1e9
  echo "static_power_nw = $&pnw"
else
  echo "error: bias supply current not found"
end
.endc
.end
