Timing core yield: one-shot over all codes and sampler offset
.option num_threads=1
.csparam vdd={vdd}
.csparam vstore={vstore}
.param mc_mm_switch=1

* rails and bias
* the run starts from the operating point with the rail up, because the start-up from a
* cold rail has its own bench. the bias supply is metered, so a sample whose core sits
* in its off state fails instead of passing on a dead bias
vctl_source vctl 0 {vdd}
vstctl_source vst_ctl 0 {vstore}
vm_bias vctl vctl_bias 0
xbias nbias pbias vcm ready vctl_bias 0 bias

* threshold from pulse_n
* one clock edge at 0.5 us, so qn has fallen and the threshold is held before the first trigger
vclk clk_in 0 pwl(0 0 0.5u 0 0.505u {vdd})
rclk clk_in clk 1k
xpulse clk ready nbias pbias qn qn_late damp threshold vctl 0 pulse_n
xqnp qnload qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqnn qnload qn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatep lateload qn_late vctl vctl sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlaten lateload qn_late 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdampp dampload damp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdampn dampload damp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* one-shot: a trigger every 2 us from 18 us, the code one step higher each time
* trig stays high for 1.8 us, because the drawn cell's code 15 reaches about 1 us at
* slow_cold before mismatch and 1.3 us in some samples, and the code moves 100 ns after
* trig falls
vtrig trig_in 0 pulse(0 {vdd} 18u 2n 2n 1.8u 2u)
rtrig trig_in trig 1k
vcode0 code0_in 0 pulse(0 {vdd} 19.9u 2n 2n 2u 4u)
vcode1 code1_in 0 pulse(0 {vdd} 21.9u 2n 2n 4u 8u)
vcode2 code2_in 0 pulse(0 {vdd} 25.9u 2n 2n 8u 16u)
vcode3 code3_in 0 pulse(0 {vdd} 33.9u 2n 2n 16u 32u)
rcode0 code0_in code0 1k
rcode1 code1_in code1 1k
rcode2 code2_in code2 1k
rcode3 code3_in code3 1k
xshot trig ready 0 code0 code1 code2 code3 nbias pbias threshold qp vctl 0 oneshot

* next stages: switch_p input inverter and level shifter, sampler qp input
xswi0n onb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswi0p onb qp vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswl1n lsa qp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswl2n lsb onb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswl1p lsa lsb vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswl2p lsb lsa vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsampn qpb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsampp qpb qp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sampler: reset while qp_s is high, sw then steps by delta about vst, strobe after gate_up
* the run starts inside the first reset, so the operating point holds both attenuators
* at vcm as every reset leaves them. the sampler shares only the bias with the one-shot,
* so the two sequences run side by side, and it rests with gate_up high after its
* seventh cycle
vqp qps_in 0 pwl(
+ 0 {vdd} 0.482u {vdd} 0.484u 0
+ 2.500u 0 2.502u {vdd} 2.982u {vdd} 2.984u 0
+ 5.000u 0 5.002u {vdd} 5.482u {vdd} 5.484u 0
+ 7.500u 0 7.502u {vdd} 7.982u {vdd} 7.984u 0
+ 10.000u 0 10.002u {vdd} 10.482u {vdd} 10.484u 0
+ 12.500u 0 12.502u {vdd} 12.982u {vdd} 12.984u 0
+ 15.000u 0 15.002u {vdd} 15.482u {vdd} 15.484u 0 )
rqp qps_in qp_s 1k
vgate gate_in 0 pwl(
+ 0 0 0.487u 0 0.489u {vdd}
+ 2.505u {vdd} 2.507u 0 2.987u 0 2.989u {vdd}
+ 5.005u {vdd} 5.007u 0 5.487u 0 5.489u {vdd}
+ 7.505u {vdd} 7.507u 0 7.987u 0 7.989u {vdd}
+ 10.005u {vdd} 10.007u 0 10.487u 0 10.489u {vdd}
+ 12.505u {vdd} 12.507u 0 12.987u 0 12.989u {vdd}
+ 15.005u {vdd} 15.007u 0 15.487u 0 15.489u {vdd} )
rgate gate_in gate_up 1k
vdelta delta 0 pwl(
+ 0 0 0.481u 0 0.483u -15m 2.000u -15m
+ 2.002u 0 2.981u 0 2.983u -10m 4.500u -10m
+ 4.502u 0 5.481u 0 5.483u -5m 7.000u -5m
+ 7.002u 0 7.981u 0 7.983u 0m 9.500u 0m
+ 9.502u 0 10.481u 0 10.483u 5m 12.000u 5m
+ 12.002u 0 12.981u 0 12.983u 10m 14.500u 10m
+ 14.502u 0 15.481u 0 15.483u 15m 17.000u 15m
+ 17.002u 0 )
bsw sw_in 0 v = {vstore} + v(delta)
rsw sw_in sw 100
csw sw 0 15p
xsamp sw vst_ctl qp_s gate_up vcm early done vctl 0 sampler
* next stage: the search logic's early input
cearly early 0 5f

.save v(qp) v(qn) v(early) v(trig) v(ready) i(vm_bias)
* the default truncation tolerance is kept, because the yield needs only the order of
* the widths. trtol 1 moved them by at most 0.31%, and the smallest step by at most
* 0.54 ns, for 1.7 times the time points
.tran 1n 50.2u 0 20n

.control
run
let valid = 1

* bias in its working state
* the core draws about 40 nA at slow_cold in its working state and picoamps in its off
* state. the supply current is averaged, because the trigger edges couple into the
* bias decoupling and swing it by a microamp for a few nanoseconds
let ibias = -1
let ready_min = -1
meas tran ibias avg i(vm_bias)
meas tran ready_min min v(ready)
if ibias > 10n and ready_min > $&vdd/2
  let ibias_na = ibias*1e9
  echo "bias_na = $&ibias_na"
else
  let valid = 0
  echo "error: bias not in its working state (supply current $&ibias A, ready $&ready_min V)"
end

* threshold held before the first trigger
let qnfall = -1
meas tran qnfall when v(qn)=$&vdd/2 fall=1
if qnfall < 1u or qnfall > 17.9u
  let valid = 0
  echo "error: qn did not fall before the first trigger"
end

let width = vector(16)
let k = 0
while k < 16
  let n = k + 1
  let w = -1
  meas tran w trig v(qp) val=$&vdd/2 rise=$&n targ v(qp) val=$&vdd/2 fall=$&n
  * a pulse that lasts until trig falls was cut by the trigger, not ended by its ramp
  if w > 0 and w < 1.77u
    let width[k] = w*1e9
  else
    let valid = 0
    echo "error: one-shot pulse for code $&k not found or cut by the trigger"
  end
  let k = k + 1
end
let monotonic = 1
let min_step = 1e9
let k = 1
while k < 16
  let step = width[k] - width[k-1]
  if step le 0
    let monotonic = 0
  end
  if step < min_step
    let min_step = step
  end
  let k = k + 1
end

* bit of each sampler cycle, read 2.3 us after its reset starts
let bits = vector(7)
let offset_mv = 99
let ordered = 1
let k = 0
while k < 7
  let t = k*2.5u + 2.3u
  let b = -1
  meas tran b find v(early) at=$&t
  if b < 0
    let valid = 0
  end
  let bits[k] = b gt $&vdd/2
  if k > 0
    if bits[k] < bits[k-1]
      let ordered = 0
    end
    if bits[k] > bits[k-1]
      let offset_mv = -15 + (k - 0.5)*5
    end
  end
  let k = k + 1
end
let offset_ok = ordered * (bits[0] eq 0) * (bits[6] eq 1)

if valid > 0
  let k = 0
  while k < 16
    let tau = width[k]
    echo "tau_code$&k = $&tau"
    let k = k + 1
  end
  echo "min_step_ns = $&min_step"
  echo "monotonic = $&monotonic"
  let code8_ns = width[8]
  echo "code8_ns = $&code8_ns"

  * fine range against the 427 to 521 ns of the 54 to 66 mV window
  let coverage = (width[2] le 427) * (width[14] ge 521)
  echo "coverage = $&coverage"
  echo "offset_mv = $&offset_mv"
  echo "offset_ok = $&offset_ok"
  let good = monotonic * offset_ok
  echo "good = $&good"
else
  echo "error: the core did not complete its sequence"
end
.endc
.end
