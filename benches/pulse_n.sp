pulse_n with the real bias, two clock cycles
.option num_threads=1 trtol=1
.param tramp=10u tclk=60u period=200u tstop=520u

* control rail from 0 V, so the bias starts as in use
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vctl 10
vbias vctl vctlbias 0
vpulse vctl vctlpulse 0
vloads vctl vctlload 0

xbias nbias pbias vcm ready vctlbias 0 bias

* clock through 1 kohm with 5 ns edges
vclk clksrc 0 pulse(0 {vdd} {tclk} 5n 5n {period/2-5n} {period})
rclk clksrc clk 1k

xdut clk ready nbias pbias qn qn_late damp threshold vctlpulse 0 pulse_n

* loads: deadtime input, switch_n driver input, damper driver input
xqnlp qnload qn vctlload vctlload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqnln qnload qn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatelp lateload qn_late vctlload vctlload sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlateln lateload qn_late 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdamp damp 0 5f
* one-shot comparator input on the held threshold
xthload vctlload threshold vctlload vctlload sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* stand-ins for the other bias users
xnload nsink nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnload vctlload nsink 0
xpload psrc pbias vctlload vctlload sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpload psrc 0 0

* time-step guard
* breakpoints 20, 10 and 5 ns before each clock edge bound the steps into it, so the
* idle steps of up to 1 us between pulses end short of the edge. nothing is connected to it
vguard guard 0 pwl(0 0 80n 1m 90n 0 95n 1m 100n 0 {period/2} 0) r=0 td={tclk-100n}
rguard guard 0 1g

.save v(ready) v(qn) v(qn_late) v(damp) i(vpulse) i(vbias)
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam period={period}
.tran 10n {tstop} 0 1u uic

.control
run
let tready = -1
meas tran tready when v(ready)=$&vdd*0.5 rise=1
if tready > 0 and tready < tclk
  echo "ready rose before the first clock edge"
else
  echo "error: ready not high before the first clock edge"
end

* second cycle
let qnrise = -1
let qnfall = -1
let tsecond = tclk + period - 1u
meas tran qnrise when v(qn)=$&vdd*0.5 rise=1 td=$&tsecond
meas tran qnfall when v(qn)=$&vdd*0.5 fall=1 td=$&tsecond
if qnrise > 0 and qnfall > qnrise
  let taus = (qnfall - qnrise)*1e6
  echo "tau_n_us = $&taus"
else
  echo "error: second qn pulse not found"
end

* first cycle after ready
let firstrise = -1
let firstfall = -1
let tfirst = tclk - 1u
meas tran firstrise when v(qn)=$&vdd*0.5 rise=1 td=$&tfirst
meas tran firstfall when v(qn)=$&vdd*0.5 fall=1 td=$&tfirst
if firstrise > 0 and firstfall > firstrise
  let taufirst = (firstfall - firstrise)*1e6
  echo "tau_n_first_us = $&taufirst"
else
  echo "error: first qn pulse not found"
end

* search from 1 us ahead, so a power-up glitch cannot shift the edge count
let latefall = -1
if qnfall > 0
  let tbefore = qnfall - 1u
  meas tran latefall when v(qn_late)=$&vdd*0.5 fall=1 td=$&tbefore
end
if latefall > 0
  let latens = (latefall - qnfall)*1e9
  echo "qn_late_fall_delay_ns = $&latens"
else
  echo "error: qn_late falling edge not found"
end

let laterise = -1
if qnrise > 0
  let tbefore = qnrise - 1u
  meas tran laterise when v(qn_late)=$&vdd*0.5 rise=1 td=$&tbefore
end
if laterise > 0
  let laterisens = (laterise - qnrise)*1e9
  echo "qn_late_rise_delay_ns = $&laterisens"
else
  echo "error: qn_late rising edge not found"
end

* qn and qn_late must stay low while ready is low
let glitch = -1
let tstartclk = tclk - 1u
meas tran glitch max v(qn_late) from=0 to=$&tstartclk
let qnglitch = -1
meas tran qnglitch max v(qn) from=0 to=$&tstartclk
if glitch >= 0 and qnglitch >= 0
  let worst = max(glitch, qnglitch)
  echo "powerup_max_v = $&worst"
else
  echo "error: power-up window not measured"
end

let damprise = -1
if qnfall > 0
  meas tran damprise when v(damp)=$&vdd*0.5 rise=1 td=$&qnfall
end
if damprise > 0
  let dampus = (damprise - qnfall)*1e6
  echo "damp_delay_us = $&dampus"
else
  echo "error: damp rise after qn not found"
end

* damp must fall before qn rises, checked on both cycles
let early = 1
let found = 1
let cycle = 0
while cycle < 2
  let tedge = tclk + cycle*period - 1u
  let dampfall = -1
  let qnup = -1
  meas tran dampfall when v(damp)=$&vdd*0.5 fall=1 td=$&tedge
  meas tran qnup when v(qn)=$&vdd*0.5 rise=1 td=$&tedge
  if dampfall < 0 or qnup < 0
    let found = 0
  else
    if dampfall >= qnup
      let early = 0
    end
    let leadps = (qnup - dampfall)*1e12
    echo "cycle $&cycle: damp leads qn by $&leadps ps"
  end
  let cycle = cycle + 1
end
if found > 0
  echo "damp_low_before_qn = $&early"
else
  echo "error: damp or qn edge not found"
end

let tcycle = tclk + period
let tcycleend = tclk + 2*period
let ipulse = -1
let ibias = -1
meas tran ipulse avg i(vpulse) from=$&tcycle to=$&tcycleend
meas tran ibias avg i(vbias) from=$&tcycle to=$&tcycleend
if ipulse > 0
  let ppulse = ipulse*vdd*1e9
  echo "vctl_power_nw = $&ppulse"
else
  echo "error: pulse_n supply current not found"
end
if ibias > 0
  let pbiasnw = ibias*vdd*1e9
  echo "bias_power_nw = $&pbiasnw"
else
  echo "error: bias supply current not found"
end
.endc
.end
