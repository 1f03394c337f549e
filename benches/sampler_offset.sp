sampler offset: sw stepped about storage through the real reset and strobe
.option num_threads=1
.param mc_mm_switch=1
.param tstart=200n tcycle=300n tqp=150n
.param cycles=17 dfirst=-16m dstep=2m
* the strobe rises about 170 ns into each cycle, where the ramp takes its value
.param tread={tstart+170n}
.param tstop={tstart+cycles*tcycle}

* supplies and common level
vctl vctl 0 {vdd}
vstctl vst_ctl 0 {vstore}
vcmsrc vcmdrv 0 0.8
rvcm vcmdrv vcm 100k

* reset and pmos gate timing through 1 kohm
* gate_up falls 5 ns into qp and rises 5 ns after it, as the switch_p driver does
vqp qpdrv 0 pulse(0 {vdd} {tstart} 2n 2n {tqp} {tcycle})
rqp qpdrv qp 1k
vgu gudrv 0 pulse({vdd} 0 {tstart+5n} 2n 2n {tqp} {tcycle})
rgu gudrv gate_up 1k

* switching node
* sw leaves storage 1 ns after qp has fallen, by the ramp value, and comes back
* before the next reset, so the step grows by dstep every cycle
vramp ramp 0 pwl(0 {dfirst} {tread} {dfirst} {tread+(cycles-1)*tcycle} {dfirst+(cycles-1)*dstep})
vstep step 0 pulse(0 1 {tstart+tqp+5n} 3n 3n 100n {tcycle})
bsw swdrv 0 v = {vstore} + v(ramp)*v(step)
rsw swdrv sw 10
csw sw 0 15p

xdut sw vst_ctl qp gate_up vcm early done vctl 0 sampler
* the attenuators start at the common level, as every earlier cycle leaves them,
* because the operating point leaves them floating near 0 v and the first reset
* would then pull vcm down for that cycle alone
.ic v(xdut.xs)=0.8 v(xdut.xr)=0.8

* next stage: search logic inputs on their own supply
vlogic vlogic 0 {vdd}
xlen earlyload early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlep earlyload early vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldn doneload done 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp doneload done vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.save v(early) v(done)
.csparam vdd={vdd}
.csparam tstart={tstart}
.csparam tcycle={tcycle}
* the coarse sweep only places the fine one, so it takes steps of up to 2 ns. a wrong
* coarse bit can only make the fine sweep miss or read unordered bits, which fails the sample
.tran 0.1n {tstop} 0 2n

.control
let half = vdd/2

* coarse sweep of 2 mV steps over 16 mV each side, then 0.2 mV steps from 2 mV below
* to 1.2 mV above the coarse transition on the same sample. the first cycle of a sweep
* read early 0.5 mV below the transition in one sample, so the fine sweep starts 2 mV below
let cycles = 17
let first = -16m
let step = 2m
let valid = 1
let inside = 1
let offset = 0
let pass = 0
while pass < 2
  if pass eq 0
    run
  else
    alterparam cycles = $&cycles
    alterparam dfirst = $&first
    alterparam dstep = $&step
    reset
    let tstop = tstart + cycles*tcycle
    tran 0.1n $&tstop 0 0.5n
  end

  * one decision per cycle
  let tlast = -1
  meas tran tlast when v(done)=$&half rise=$&cycles
  if tlast < 0
    let valid = 0
  end

  * bits, read just before the next reset
  let bits = vector(cycles)
  let k = 0
  while k < cycles
    let t = tstart + k*tcycle + 290n
    let b = -1
    meas tran b find v(early) at=$&t
    if b < -0.5
      let valid = 0
    end
    let bits[k] = b gt half
    let k = k + 1
  end

  * the bit must turn from 0 to 1 once
  let rises = 0
  let falls = 0
  let edge = -1
  let k = 1
  while k < cycles
    if bits[k] > bits[k-1]
      let rises = rises + 1
      let edge = k
    end
    if bits[k] < bits[k-1]
      let falls = falls + 1
    end
    let k = k + 1
  end
  if falls > 0 or rises > 1
    let valid = 0
  end

  if rises eq 1
    let offset = first + (edge - 0.5)*step
  else
    * no transition inside the sweep, so only a bound is known
    let inside = 0
    if pass > 0
      echo "fine sweep missed the coarse transition"
      let valid = 0
    end
    if bits[0] > 0
      let offset = first - 0.5*step
    else
      let offset = first + (cycles - 0.5)*step
    end
  end

  if inside < 1 or valid < 1
    let pass = 2
  else
    let first = offset - 2m
    let step = 0.2m
    let cycles = 17
    let pass = pass + 1
  end
end

if valid > 0
  let offset_mv = offset*1e3
  let offset_abs_mv = abs(offset_mv)
  if inside < 1
    echo "offset outside the sweep, bound printed"
  end
  echo "offset_mv = $&offset_mv"
  echo "offset_abs_mv = $&offset_abs_mv"
else
  echo "error: sampler decisions missing or not ordered"
end
.endc
.end
