Timing core at rest: leakage of the one-shot and the dead-time delay between pulses
.option num_threads=1
.csparam vdd={vdd}

* control rail from 0 V, so the bias starts as in use
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vctl 10
vmshot vctl shot_supply 0
vmdead vctl dead_supply 0
vstctl vst_ctl 0 {vstore}
xbias nbias pbias vcm ready vctl 0 bias

* qn high through the bias start-up, low from 40 us as after the nmos on-time
vqn qndrv 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u 0)
rqn qndrv qn 1k

* code 8 and its select
vcode3 code3_in 0 pwl(0 0 10u {vdd})
rcode3 code3_in code3 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rblock block 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
vsel2 sel2_in 0 pwl(0 0 10u {vdd})
rsel2 sel2_in sel2 1k

xdead qn sel0 sel1 sel2 trig dead_supply 0 deadtime
* threshold from pulse_n, whose qn falls near 40 us with the qn of the delay
vclk clk_in 0 pwl(0 0 26u 0 26.005u {vdd})
rclk clk_in clk 1k
xpulse clk ready nbias pbias qn_pulse qn_late damp threshold vctl 0 pulse_n

xshot trig ready block code0 code1 code2 code3 nbias pbias threshold qp shot_supply 0 oneshot

* switch_p input inverter and level shifter
xi0n onb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p onb qp vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1n lsa qp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n lsb onb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1p lsa lsb vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2p lsb lsa vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sampler qp inverter, which drives the reset switches, with its next inverter
xq1n qpb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1p qpb qp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2n qpd qpb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2p qpd qpb vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

.save v(qp) i(vmshot) i(vmdead)
.tran 10n 60u 0 20n

.control
run
let pulses = -1
meas tran pulses when v(qp)=$&vdd*0.5 fall=1 td=40u
let shot = -1
let dead = -1
meas tran shot avg i(vmshot) from=50u to=60u
meas tran dead avg i(vmdead) from=50u to=60u
if pulses > 40u and shot > 0 and dead > 0
  let oneshot_idle_nw = shot*vdd*1e9
  let deadtime_idle_nw = dead*vdd*1e9
  echo "oneshot_idle_nw = $&oneshot_idle_nw"
  echo "deadtime_idle_nw = $&deadtime_idle_nw"
else
  echo "error: one-shot pulse or rest currents not found"
end
.endc
.end
