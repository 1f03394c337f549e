Timing core yield: one-shot over all codes and sampler offset
.option num_threads=1
.csparam vdd={vdd}
.csparam vstore={vstore}
.param mc_mm_switch=1

* rails; the bias starts from the ramp
vctl_source vctl 0 pwl(0 0 10u {vdd})
vstctl_source vst_ctl 0 {vstore}
xbias nbias pbias vcm ready vctl 0 bias

* one-shot: a trigger every 1.8 us from 56 us, the code one step higher each time
* the sequence waits for the tail of the bias start-up, which still moves nbias by
* about 2% of the ramp current between 40 and 50 us at slow_cold.
* trig stays high for 1.55 us because slow samples reach 1.3 us at code 15, and the
* code moves 100 ns after trig falls, while the ramp is precharged
vtrig trig_in 0 pulse(0 {vdd} 56u 2n 2n 1.55u 1.8u)
rtrig trig_in trig 1k
vcode0 code0_in 0 pulse(0 {vdd} 57.65u 2n 2n 1.8u 3.6u)
vcode1 code1_in 0 pulse(0 {vdd} 59.45u 2n 2n 3.6u 7.2u)
vcode2 code2_in 0 pulse(0 {vdd} 63.05u 2n 2n 7.2u 14.4u)
vcode3 code3_in 0 pulse(0 {vdd} 70.25u 2n 2n 14.4u 28.8u)
rcode0 code0_in code0 1k
rcode1 code1_in code1 1k
rcode2 code2_in code2 1k
rcode3 code3_in code3 1k
xshot trig ready 0 code0 code1 code2 code3 nbias pbias qp vctl 0 oneshot
* next stages: pmos driver input and sampler reset switches
cqp qp 0 30f

* sampler: reset while qp_s is high, sw then steps by delta about vst, strobe after gate_up
vqp qps_in 0 pulse(0 {vdd} 40u 2n 2n 0.48u 2.5u)
rqp qps_in qp_s 1k
vgate gate_in 0 pulse({vdd} 0 40.005u 2n 2n 0.48u 2.5u)
rgate gate_in gate_up 1k
vdelta delta 0 pwl(
+ 0 0 40.481u 0 40.483u -15m 42.000u -15m
+ 42.002u 0 42.981u 0 42.983u -12m 44.500u -12m
+ 44.502u 0 45.481u 0 45.483u -9m 47.000u -9m
+ 47.002u 0 47.981u 0 47.983u -6m 49.500u -6m
+ 49.502u 0 50.481u 0 50.483u -3m 52.000u -3m
+ 52.002u 0 52.981u 0 52.983u 0m 54.500u 0m
+ 54.502u 0 55.481u 0 55.483u 3m 57.000u 3m
+ 57.002u 0 57.981u 0 57.983u 6m 59.500u 6m
+ 59.502u 0 60.481u 0 60.483u 9m 62.000u 9m
+ 62.002u 0 62.981u 0 62.983u 12m 64.500u 12m
+ 64.502u 0 65.481u 0 65.483u 15m 67.000u 15m
+ 67.002u 0 )
bsw sw_in 0 v = {vstore} + v(delta)
rsw sw_in sw 100
csw sw 0 15p
xsamp sw vst_ctl qp_s gate_up vcm early done vctl 0 sampler
* next stage: the search logic's early input
cearly early 0 5f

.save v(qp) v(early) v(trig)
* trtol 1 keeps the one-shot within 0.2% of its width at a 1 ns step, where the
* default of 7 let a 20 ns step shorten code 0 by 0.3%
.option trtol=1
.tran 1n 85u 0 20n uic

.control
run
let width = vector(16)
let valid = 1
let k = 0
while k < 16
  let n = k + 1
  let w = -1
  meas tran w trig v(qp) val=$&vdd/2 rise=$&n targ v(qp) val=$&vdd/2 fall=$&n
  if w > 0
    let width[k] = w*1e9
  else
    let valid = 0
    echo "error: one-shot pulse for code $&k not found"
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
let bits = vector(11)
let offset_mv = 99
let ordered = 1
let k = 0
while k < 11
  let t = 40u + k*2.5u + 2.3u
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
      let offset_mv = -15 + (k - 0.5)*3
    end
  end
  let k = k + 1
end
let offset_ok = ordered * (bits[0] eq 0) * (bits[10] eq 1)

if valid > 0
  let k = 0
  while k < 16
    let tau = width[k]
    echo "tau_code$&k = $&tau"
    let k = k + 1
  end
  echo "min_step_ns = $&min_step"
  echo "monotonic = $&monotonic"
  echo "offset_mv = $&offset_mv"
  echo "offset_ok = $&offset_ok"
  let good = monotonic * offset_ok
  echo "good = $&good"
else
  echo "error: the core did not complete its sequence"
end
.endc
.end
