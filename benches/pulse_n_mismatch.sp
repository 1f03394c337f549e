pulse_n mismatch: on-time of the second cycle with the real bias
.option num_threads=1 trtol=1
.param mc_mm_switch=1
.param tramp=10u tclk=60u period=200u
.param tstop={tclk+period+20u}

* rails, the bias starts from the ramp
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vctl 10
xbias nbias pbias vcm ready vctl 0 bias

* clock through 1 kohm with 5 ns edges
vclk clksrc 0 pulse(0 {vdd} {tclk} 5n 5n {period/2-5n} {period})
rclk clksrc clk 1k

xdut clk ready nbias pbias qn qn_late damp threshold vctl 0 pulse_n

* next stages: deadtime input, switch_n and damper drivers
xqnlp qnload qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqnln qnload qn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatelp lateload qn_late vctl vctl sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlateln lateload qn_late 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdamp damp 0 5f
* one-shot comparator input on the held threshold
xthload vctl threshold vctl vctl sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* other bias users
xnload nsink nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnload vctl nsink 0
xpload psrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpload psrc 0 0

* time-step guard
* breakpoints 20, 10 and 5 ns before each clock edge bound the steps into it, so the
* idle steps of up to 1 us between pulses end short of the edge. nothing is connected to it
vguard guard 0 pwl(0 0 80n 1m 90n 0 95n 1m 100n 0 {period/2} 0) r=0 td={tclk-100n}
rguard guard 0 1g

.save v(qn)
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam period={period}
.tran 10n {tstop} 0 1u uic

.control
run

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
.endc
.end
