sampler offset: sw stepped about storage in 1 mV steps through the real reset and strobe
.option num_threads=1
.param mc_mm_switch=1
.param tstart=200n tcycle=300n tqp=150n cycles=33
.param dfirst=-16m dstep=1m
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
* before the next reset, so the step rises 1 mV a cycle
vramp ramp 0 pwl(0 {dfirst} {tread} {dfirst} {tread+(cycles-1)*tcycle} {dfirst+(cycles-1)*dstep})
vstep step 0 pulse(0 1 {tstart+tqp+5n} 3n 3n 100n {tcycle})
bsw swdrv 0 v = {vstore} + v(ramp)*v(step)
rsw swdrv sw 10
csw sw 0 15p

xdut sw vst_ctl qp gate_up vcm early done vctl 0 sampler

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
.csparam cycles={cycles}
.csparam dfirst={dfirst}
.csparam dstep={dstep}
.tran 0.1n {tstop} 0 0.5n

.control
run
let half = vdd/2

* one decision per cycle
let tlast = -1
meas tran tlast when v(done)=$&half rise=$&cycles
let decided = tlast gt 0

* bits, read 90 ns after qp falls
let bits = vector(cycles)
let found = 1
let k = 0
while k < cycles
  let t = tstart + k*tcycle + 240n
  let b = -1
  meas tran b find v(early) at=$&t
  if b < -0.5
    let found = 0
  end
  let bits[k] = b gt half
  let k = k + 1
end

* the bit must turn from 0 to 1 once
let rises = 0
let falls = 0
let first = -1
let k = 1
while k < cycles
  if bits[k] > bits[k-1]
    let rises = rises + 1
    if first < 0
      let first = k
    end
  end
  if bits[k] < bits[k-1]
    let falls = falls + 1
  end
  let k = k + 1
end

if found > 0 and decided > 0 and falls eq 0
  if rises eq 1
    let offset_mv = (dfirst + (first - 0.5)*dstep)*1e3
  else
    * no transition inside the sweep, so only a bound is known
    if bits[0] > 0
      let offset_mv = (dfirst - 0.5*dstep)*1e3
    else
      let offset_mv = (dfirst + (cycles - 0.5)*dstep)*1e3
    end
    echo "offset outside the sweep, bound printed"
  end
  let offset_abs_mv = abs(offset_mv)
  echo "offset_mv = $&offset_mv"
  echo "offset_abs_mv = $&offset_abs_mv"
else
  echo "error: sampler bits missing or not ordered (found $&found, decided $&decided, falls $&falls)"
end
.endc
.end
