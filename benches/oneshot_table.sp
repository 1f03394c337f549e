One-shot code table in one sequence
* trtol 1, as in the other one-shot benches, because the default of 7 lets a long step
* shorten code 0 by 0.3% on its own
.option num_threads=1 trtol=1
.csparam vdd={vdd}

vctl vctl 0 {vdd}
vstctl vst_ctl 0 {vstore}
vmbias vctl bias_supply 0
vmpulse vctl pulse_supply 0
vmshot vctl shot_supply 0
xbias nbias pbias vcm ready bias_supply 0 bias

* threshold from pulse_n
* one clock edge at 0.5 us, so qn falls and the threshold is held before the first trigger
vclk clk_in 0 pwl(0 0 0.5u 0 0.505u {vdd})
rclk clk_in clk 1k
xpulse clk ready nbias pbias qn qn_late damp threshold pulse_supply 0 pulse_n
xqnp qnload qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqnn qnload qn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatep lateload qn_late vctl vctl sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlaten lateload qn_late 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdampp dampload damp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdampn dampload damp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trigger every 1.8 us from 18 us, the code one step higher each time
* trig stays high for 1.5 us, which covers code 15 at every corner, and the code moves
* 100 ns after trig falls
vtrig trig_in 0 pulse(0 {vdd} 18u 2n 2n 1.5u 1.8u)
rtrig trig_in trig 1k
vcode0 code0_in 0 pulse(0 {vdd} 19.6u 2n 2n 1.8u 3.6u)
vcode1 code1_in 0 pulse(0 {vdd} 21.4u 2n 2n 3.6u 7.2u)
vcode2 code2_in 0 pulse(0 {vdd} 25u 2n 2n 7.2u 14.4u)
vcode3 code3_in 0 pulse(0 {vdd} 32.2u 2n 2n 14.4u 28.8u)
rcode0 code0_in code0 1k
rcode1 code1_in code1 1k
rcode2 code2_in code2 1k
rcode3 code3_in code3 1k
rblock block 0 1k

xdut trig ready block code0 code1 code2 code3 nbias pbias threshold qp shot_supply 0 oneshot

* next stages: switch_p input inverter and level shifter, sampler qp input
xswi0n onb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswi0p onb qp vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswl1n lsa qp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswl2n lsb onb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswl1p lsa lsb vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswl2p lsb lsa vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsampn qpb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsampp qpb qp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

.save v(trig) v(qp) v(qn) v(threshold) v(xdut.ramp) i(vmshot)
.tran 1n 47u 0 5n

.control
run
let half = vdd/2
let valid = 1

* threshold held before the first trigger
let qnfall = -1
meas tran qnfall when v(qn)=$&half fall=1
if qnfall > 0 and qnfall < 17.5u
  let held = -1
  meas tran held find v(threshold) at=17.9u
  let threshold_mv = held*1e3
  echo "threshold_mv = $&threshold_mv"
else
  let valid = 0
  echo "error: qn did not fall before the first trigger"
end

let width = vector(16)
let k = 0
while k < 16
  let n = k + 1
  let w = -1
  meas tran w trig v(trig) val=$&half rise=$&n targ v(qp) val=$&half fall=$&n
  * a pulse that lasts until trig falls was cut by the trigger, not ended by its ramp
  if w > 0 and w < 1.45u
    let width[k] = w*1e9
  else
    let valid = 0
    echo "error: one-shot pulse for code $&k not found or cut by the trigger"
  end
  let k = k + 1
end

if valid > 0
  let monotonic = 1
  let min_step = 1e9
  let min_middle = 1e9
  let max_middle = 0
  let k = 1
  while k < 16
    let step = width[k] - width[k-1]
    if step le 0
      let monotonic = 0
    end
    let min_step = min(min_step, step)
    if k > 2 and k < 15
      let min_middle = min(min_middle, step)
      let max_middle = max(max_middle, step)
    end
    let k = k + 1
  end
  let k = 0
  while k < 16
    let tau = width[k]
    echo "tau_code$&k = $&tau"
    let k = k + 1
  end
  echo "min_step_ns = $&min_step"
  echo "min_middle_step_ns = $&min_middle"
  echo "max_middle_step_ns = $&max_middle"
  echo "monotonic = $&monotonic"

  * fine range against the 427 to 521 ns of the 54 to 66 mV window
  let low_margin = 427 - width[2]
  let high_margin = width[14] - 521
  let coverage_margin_ns = min(low_margin, high_margin)
  let coverage = coverage_margin_ns ge 0
  echo "coverage = $&coverage"
  echo "coverage_margin_ns = $&coverage_margin_ns"
else
  echo "error: monotonic and coverage need every code"
end

* comparator lag at code 8, from the ramp crossing the threshold to qp falling
let crossing = -1
let lagend = -1
meas tran crossing when v(xdut.ramp)=v(threshold) rise=1 td=32.4u
meas tran lagend when v(qp)=$&half fall=1 td=32.4u
if crossing > 0 and lagend > crossing and lagend - crossing < 200n
  let comparator_lag_ns = (lagend - crossing)*1e9
  echo "comparator_lag_ns = $&comparator_lag_ns"
else
  echo "error: code 8 crossing or qp fall not found"
end

let tdelay = -1
meas tran tdelay trig v(trig) val=$&half rise=1 targ v(qp) val=$&half rise=1
if tdelay > 0
  let trigger_delay_ns = tdelay*1e9
  echo "trigger_delay_ns = $&trigger_delay_ns"
else
  echo "error: qp rise after the first trigger not found"
end

* supply energy over the sixteen pulses, one pulse a slot, less the rest between them
let shotcharge = -1
let restcurrent = -1
meas tran shotcharge integ i(vmshot) from=17.9u to=46.7u
meas tran restcurrent avg i(vmshot) from=16u to=17.9u
if shotcharge > 0 and restcurrent > -1
  let pulse_energy_pj = (shotcharge - restcurrent*28.8u)*vdd/16*1e12
  let idle_nw = restcurrent*vdd*1e9
  echo "pulse_energy_pj = $&pulse_energy_pj"
  echo "oneshot_rest_nw = $&idle_nw"
else
  echo "error: one-shot supply charge not found"
end
.endc
.end
