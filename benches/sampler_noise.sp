sampler input noise, estimated from .noise at the decision point
.option num_threads=1
.param tqp=400n tcycle=1u bigstep=100m smallstep=1m

* rails and bias
vctl_source vctl 0 {vdd}
* storage in antiphase to sw for the comparator gain
vstctl vst_ctl 0 dc {vstore} ac 1 180
xbias nbias pbias vcm ready vctl 0 bias

* next stages of the bias lines
xnload nsink nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnload vctl nsink 0
xpload 0 pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgates vctl pbias vctl vctl sky130_fd_pr__pfet_01v8 w=16 l=13.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xngates 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=18.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xreadyn readyload ready 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreadyp readyload ready vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset and pmos gate timing through 1 kohm
* the first cycle only measures the attenuation, so its gate_up waits 40 ns. the second
* follows the driver, with gate_up rising 5 ns after qp falls
vqp qpdrv qpopen pwl(0 {vdd} {tqp} {vdd} {tqp+2n} 0 {tcycle} 0 {tcycle+2n} {vdd} {tcycle+tqp} {vdd} {tcycle+tqp+2n} 0)
vopen qpopen 0 dc 0
rqp qpdrv qp 1k
vgate gatedrv gatehold pwl(0 0 {tqp+40n} 0 {tqp+42n} {vdd} {tcycle+5n} {vdd} {tcycle+7n} 0 {tcycle+tqp+5n} 0 {tcycle+tqp+7n} {vdd})
vhold gatehold 0 dc 0
rgate gatedrv gate_up 1k

* switching node
* a large step after the reset has opened for the attenuation, then a small one just
* after qp falls, as in use, for the integration time
vsw swdrv 0 dc {vstore} ac 1 pwl(0 {vstore} {tqp+20n} {vstore} {tqp+21n} {vstore+bigstep}
+ {tcycle-100n} {vstore+bigstep} {tcycle-99n} {vstore} {tcycle+tqp+2.5n} {vstore} {tcycle+tqp+3.5n} {vstore+smallstep})
rsw swdrv sw 10
csw sw 0 15p

xdut sw vst_ctl qp gate_up vcm early done vctl 0 sampler
* latches start cleared
.nodeset v(done)=0 v(early)=0

* latch outputs and attenuator outputs held for the decision point
* the sampler has no ports on them, so they are reached by their flattened names. the
* noiseless resistors stay open in the transient and close for the decision point
vheld heldlevel 0 dc 0
rholdp xdut.outp heldlevel 1e15 noisy=0
rholdm xdut.outm heldlevel 1e15 noisy=0
rholds xdut.xs vcm 1e15 noisy=0
rholdr xdut.xr vcm 1e15 noisy=0

* next stage: search logic and damper control inputs
vlogic vlogic 0 {vdd}
xlen earlyload early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlep earlyload early vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldn doneload done 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp doneload done vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* poly resistor against a plain resistor
ipoly 0 polytop dc 1u ac 1
xpoly polytop 0 0 sky130_fd_pr__res_high_po_0p35 l=100
iplain 0 plaintop dc 1u ac 1
rplain plaintop 0 100k

* copy of a latch pmos for its threshold
vcopygate copygate 0 {vdd/2}
vcopydrain copydrain 0 {vdd/2}
xlatchcopy copydrain copygate vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.csparam vdd={vdd}
.csparam tqp={tqp}
.csparam tcycle={tcycle}
.csparam bigstep={bigstep}

.control
let half = vdd/2
set valid = 1
echo "sampler noise is an estimate from .noise at the decision point, because ngspice has no periodic noise analysis"

* poly resistor noise and latch threshold
op
let rpoly = v(polytop)/1u
set rpoly = $&rpoly
let vthp = abs(@m.xlatchcopy.msky130_fd_pr__pfet_01v8_lvt[vth])
set vthp = $&vthp
noise v(polytop) ipoly dec 1 1k 10k
setplot previous
let polydensity = onoise_spectrum[0]^2
set polydensity = $&polydensity
noise v(plaintop) iplain dec 1 1k 10k
setplot previous
let plaindensity = onoise_spectrum[0]^2
let poly_noise_ratio = ($polydensity/$rpoly)/(plaindensity/100k)
set poly_noise_ratio = $&poly_noise_ratio
if poly_noise_ratio < 0.9 or poly_noise_ratio > 1.1
  echo "error: the poly resistor is not as noisy as a plain resistor of its value"
  set valid = 0
end

* attenuation and integration time
* integration ends where the falling outputs reach one pmos threshold below vctl,
* because the latch pmos then conduct and regeneration takes over
save v(qp) v(gate_up) v(done) v(xdut.strobe) v(xdut.outp) v(xdut.outm) v(xdut.xs) v(xdut.xr)
tran 0.05n 1.6u 0 0.2n
let inputs = v(xdut.xs) - v(xdut.xr)
let outputs = (v(xdut.outp) + v(xdut.outm))/2
let tbefore = tqp + 19n
let tafter = tqp + 30n
let before = -9
let after = -9
meas tran before find inputs at=$&tbefore
meas tran after find inputs at=$&tafter
let attenuation = (after - before)/bigstep
let tlate = tcycle + tqp
let turnon = vdd - $vthp
set turnon = $&turnon
let tstrobe = -1
let tfall = -1
let tdone = -1
meas tran tstrobe when v(xdut.strobe)=$&half rise=1 td=$&tlate
meas tran tfall when outputs=$&turnon fall=1 td=$&tstrobe
meas tran tdone when v(done)=$&half rise=1 td=$&tlate
let integration = tfall - tstrobe
if before < -1 or after < -1 or attenuation < 0.1 or tstrobe < 0 or tfall < 0 or tdone < 0
  echo "error: attenuator step or decision not found in the transient"
  set valid = 0
  let integration = 1
end
set attenuation = $&attenuation
set integration = $&integration
let enbw = 0.5/integration
set enbw = $&enbw

* kt/c noise
* with the reset on and the strobe off, the switch noise on the attenuators over the
* whole band is what the opening switches leave behind. the transient's save list is
* dropped first, because it would leave the noise runs without their vectors
delete all
noise v(xdut.xs,xdut.xr) vsw dec 20 1 100g
let ktc_square = onoise_total^2
set ktc_square = $&ktc_square

* decision point
* reset open and strobe on as in use, with the latch outputs at vctl as precharged, so
* the latch pmos are off and the pair drives the latch nmos in saturation. the attenuator
* outputs are held at vcm through 1 gohm, because the simulator's junction gmin would
* otherwise pull the open attenuators to ground
alter vopen dc = -$&vdd
alter vhold dc = $&vdd
alter vheld dc = $&vdd
alter rholdp = 1
alter rholdm = 1
alter rholds = 1g
alter rholdr = 1g
op
let hold_error = abs(v(xdut.outp) - vdd) + abs(v(xdut.outm) - vdd)
let input_error = abs(v(xdut.xs) - v(vcm)) + abs(v(xdut.xr) - v(vcm))
if v(xdut.strobe) < 0.9*vdd or v(done) > 0.1*vdd or hold_error > 1m or input_error > 10m
  echo "error: decision point not reached, strobe off, done set or nodes not held"
  set valid = 0
end

* comparator noise
* the output noise over the gain from the attenuator outputs, from 1 hz, about 5000
* decisions, so slow flicker counts as noise and not as offset
noise v(xdut.outp,xdut.outm) vsw dec 20 1 $enbw
setplot previous
set outputplot = $curplot
let output_density = onoise_spectrum^2
ac dec 20 1 $enbw
let gain = mag((v(xdut.outp) - v(xdut.outm))/(v(xdut.xs) - v(xdut.xr)))
let density = {$outputplot}.output_density/gain^2
let f = frequency
let n = length(f)
let k = 1
let comparator_square = 0
while k < n
  let comparator_square = comparator_square + 0.5*(density[k] + density[k-1])*(f[k] - f[k-1])
  let k = k + 1
end

* figures referred to sw
* kt/c from the reset op, comparator from the decision point up to the noise bandwidth,
* both divided by the attenuation of the transient
if $valid > 0
  let ktc_noise_uv_rms = sqrt($ktc_square)/$attenuation*1e6
  let comparator_noise_uv_rms = sqrt(comparator_square)/$attenuation*1e6
  let input_noise_uv_rms = sqrt($ktc_square + comparator_square)/$attenuation*1e6
  let integration_ns = $integration*1e9
  let noise_bandwidth_mhz = $enbw*1e-6
  echo "attenuation = $attenuation"
  echo "poly_noise_ratio = $poly_noise_ratio"
  echo "integration_ns = $&integration_ns"
  echo "noise_bandwidth_mhz = $&noise_bandwidth_mhz"
  echo "ktc_noise_uv_rms = $&ktc_noise_uv_rms"
  echo "comparator_noise_uv_rms = $&comparator_noise_uv_rms"
  echo "input_noise_uv_rms = $&input_noise_uv_rms"
else
  echo "error: sampler noise not estimated"
end
.endc
.end
