oneshot testbench: all 16 codes side by side, plus blocked and not-ready cases
.option num_threads=1
.param ttrig=18u thigh=1.5u

vctl vctl 0 {vdd}
vctl8 vctl8 0 {vdd}
vstctl vst_ctl 0 {vstore}

* static levels through 1 kohm
rone vctl one 1k
rzero zero 0 1k

* clock edge at 0.5 us, so every pulse_n holds its threshold before the trigger
vclk clkdrv 0 pwl(0 0 0.5u 0 0.505u {vdd})

* trigger through 1 kohm with 2 ns edges
vtrig trigdrv 0 pulse(0 {vdd} {ttrig} 2n 2n {thigh} 40u)

* time points every 2 ns over the pulses
* a 50 ns step shortens the pulses by up to 6%, and a 2 ns maximum step over the first qn
* would take most of the bench time, so breakpoints bound the steps only from the trigger on
vsteps steps 0 pulse(0 1m {ttrig-50n} 2n 2n 0 4n)
rsteps steps 0 1g

* one-shot with its own bias and its real next stages
* the bias comes up from the operating point, which lands on its running state at every corner
.subckt shot clkdrv trigdrv code0 code1 code2 code3 ready block qp dvctl vctl vst_ctl
xbias nbias pbias vcm bias_ready vctl 0 bias
rclk clkdrv clk 1k
xpulse clk bias_ready nbias pbias qn qn_late damp threshold vctl 0 pulse_n
xqnp qnload qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqnn qnload qn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatep lateload qn_late vctl vctl sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlaten lateload qn_late 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdampp dampload damp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdampn dampload damp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rtrig trigdrv trig 1k
xdut trig ready block code0 code1 code2 code3 nbias pbias threshold qp dvctl 0 oneshot
xswp qp vst_ctl vst_ctl vst_ctl gate_up vctl 0 switch_p
* sampler qp input
xsampn qpb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsampp qpb qp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends shot

xs0  clkdrv trigdrv zero zero zero zero one zero qp0  vctl  vctl vst_ctl shot
xs1  clkdrv trigdrv one  zero zero zero one zero qp1  vctl  vctl vst_ctl shot
xs2  clkdrv trigdrv zero one  zero zero one zero qp2  vctl  vctl vst_ctl shot
xs3  clkdrv trigdrv one  one  zero zero one zero qp3  vctl  vctl vst_ctl shot
xs4  clkdrv trigdrv zero zero one  zero one zero qp4  vctl  vctl vst_ctl shot
xs5  clkdrv trigdrv one  zero one  zero one zero qp5  vctl  vctl vst_ctl shot
xs6  clkdrv trigdrv zero one  one  zero one zero qp6  vctl  vctl vst_ctl shot
xs7  clkdrv trigdrv one  one  one  zero one zero qp7  vctl  vctl vst_ctl shot
xs8  clkdrv trigdrv zero zero zero one  one zero qp8  vctl8 vctl vst_ctl shot
xs9  clkdrv trigdrv one  zero zero one  one zero qp9  vctl  vctl vst_ctl shot
xs10 clkdrv trigdrv zero one  zero one  one zero qp10 vctl  vctl vst_ctl shot
xs11 clkdrv trigdrv one  one  zero one  one zero qp11 vctl  vctl vst_ctl shot
xs12 clkdrv trigdrv zero zero one  one  one zero qp12 vctl  vctl vst_ctl shot
xs13 clkdrv trigdrv one  zero one  one  one zero qp13 vctl  vctl vst_ctl shot
xs14 clkdrv trigdrv zero one  one  one  one zero qp14 vctl  vctl vst_ctl shot
xs15 clkdrv trigdrv one  one  one  one  one zero qp15 vctl  vctl vst_ctl shot

* held off at code 15: block high, then ready low
xsblk clkdrv trigdrv one one one one one  one  qpblk vctl vctl vst_ctl shot
xsrdy clkdrv trigdrv one one one one zero zero qprdy vctl vctl vst_ctl shot

.save v(qp0) v(qp1) v(qp2) v(qp3) v(qp4) v(qp5) v(qp6) v(qp7) v(qp8)
+ v(qp9) v(qp10) v(qp11) v(qp12) v(qp13) v(qp14) v(qp15) v(qpblk) v(qprdy) i(vctl8)
.csparam vdd={vdd}
.csparam thigh={thigh}
.tran 0.1n 20u 0 50n

.control
run
let half = vdd/2
let taus = vector(16)
let found = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tau = -1
  meas tran tau trig v(qp$code) val=$&half rise=1 targ v(qp$code) val=$&half fall=1
  * a pulse that lasts until trig falls was cut by the trigger, not ended by its ramp
  if tau > 0 and tau < thigh - 50n
    let tns = tau*1e9
    let taus[$code] = tns
    echo "tau_code{$code}_ns = $&tns"
  else
    echo "error: qp pulse of code $code not found or cut by the trigger"
    let found = 0
  end
end

if found > 0
  let mono = 1
  foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let prev = $code - 1
    if taus[$code] <= taus[$&prev]
      let mono = 0
    end
  end
  echo "monotonic = $&mono"
  let step = taus[8] - taus[7]
  echo "step_middle_ns = $&step"
else
  echo "error: monotonic and step_middle_ns need every code"
end

let qblk = -1
meas tran qblk max v(qpblk)
let qrdy = -1
meas tran qrdy max v(qprdy)
if qblk > -1 and qrdy > -1
  let qmax = max(qblk, qrdy)
  echo "qp_blocked_max_v = $&qmax"
else
  echo "error: qp of the held-off cases not found"
end

* code 8 supply
* leakage is taken with trig low and with trig high after the pulse, and weighted
* 15 to 185 us as in the converter cycle
let ilow = 1
meas tran ilow avg i(vctl8) from=17.85u to=17.99u
let ihigh = 1
meas tran ihigh avg i(vctl8) from=19.2u to=19.48u
let qtot = 1
meas tran qtot integ i(vctl8) from=17.99u to=19.79u
if ilow < 1 and ihigh < 1 and qtot < 1
  let epulse = -(qtot - ilow*1.8u)*vdd*1e12
  let pleak = -(0.075*ilow + 0.925*ihigh)*vdd*1e9
  let pmean = epulse*5 + pleak
  echo "energy_code8_pj = $&epulse"
  echo "leakage_nw = $&pleak"
  echo "power_5khz_nw = $&pmean"
else
  echo "error: code 8 supply current not found"
end
.endc
.end
