One-shot code table in one sequence
* trtol 1, as in the other one-shot benches, because the default of 7 lets a long step
* shorten code 0 by 0.3% on its own
.option num_threads=1 trtol=1
.csparam vdd={vdd}

vctl vctl 0 {vdd}
vstctl vst_ctl 0 {vstore}

* bias
* the unit current of the bias block into a diode of its unit size, from a source with
* about the output resistance of its mirror across it, which makes 20 nA at tt
ibias vctl nbias dc 19.14n
rbias vctl nbias 1g
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pbias is a port that the one-shot leaves unconnected
rpbias vctl pbias 1k

* trigger every 1.8 us from 1 us, the code one step higher each time
* trig stays high for 1.5 us, which covers code 15 at every corner, and the code moves
* 100 ns after trig falls, while the ramp is precharged
vtrig trig_in 0 pulse(0 {vdd} 1u 2n 2n 1.5u 1.8u)
rtrig trig_in trig 1k
vcode0 code0_in 0 pulse(0 {vdd} 2.6u 2n 2n 1.8u 3.6u)
vcode1 code1_in 0 pulse(0 {vdd} 4.4u 2n 2n 3.6u 7.2u)
vcode2 code2_in 0 pulse(0 {vdd} 8u 2n 2n 7.2u 14.4u)
vcode3 code3_in 0 pulse(0 {vdd} 15.2u 2n 2n 14.4u 28.8u)
rcode0 code0_in code0 1k
rcode1 code1_in code1 1k
rcode2 code2_in code2 1k
rcode3 code3_in code3 1k
vready ready_in 0 {vdd}
rready ready_in ready 1k
rblock block 0 1k

vmshot vctl shot_supply 0
xdut trig ready block code0 code1 code2 code3 nbias pbias qp shot_supply 0 oneshot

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

.save v(trig) v(qp) i(vmshot)
.tran 1n 30u 0 5n

.control
run
let half = vdd/2
let width = vector(16)
let valid = 1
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
else
  echo "error: monotonic needs every code"
end

let tdelay = -1
meas tran tdelay trig v(trig) val=$&half rise=1 targ v(qp) val=$&half rise=1
if tdelay > 0
  let trigger_delay_ns = tdelay*1e9
  echo "trigger_delay_ns = $&trigger_delay_ns"
else
  echo "error: qp rise after the first trigger not found"
end

* supply energy over the sixteen pulses, one pulse a slot
let shotcharge = -1
meas tran shotcharge integ i(vmshot) from=0.9u to=29.7u
if shotcharge > 0
  let pulse_energy_pj = shotcharge*vdd/16*1e12
  echo "pulse_energy_pj = $&pulse_energy_pj"
else
  echo "error: one-shot supply charge not found"
end
.endc
.end
