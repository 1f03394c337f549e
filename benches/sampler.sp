sampler testbench: reset and strobe sequence with sw stepped about storage
.option num_threads=1
.param tcycle=2u
.param vlow=60m over=0.7

* supplies and common level
vctl vctl 0 {vdd}
vstctl vst_ctl 0 {vstore}
vcmsrc vcmdrv 0 0.8
rvcm vcmdrv vcm 100k

* reset and pmos gate timing through 1 kohm
* qp is high for 480 ns, gate_up falls 5 ns into qp and rises 5 ns after it
vqp qpdrv 0 pulse(0 {vdd} 1u 2n 2n 480n {tcycle})
rqp qpdrv qp 1k
vgu gudrv 0 pulse({vdd} 0 1.005u 2n 2n 480n {tcycle})
rgu gudrv gate_up 1k

* switching node
* each cycle holds sw at storage during qp, steps it by delta just after qp
* has fallen, then drops it to the input level and brings it back through a
* diode overshoot
* cycles: warm-up -0.5 v, then +5 mv, -5 mv, +0.5 v, -0.5 v
vsw swdrv 0 pwl(
+ 0 {vstore}
+ 1.485u {vstore} 1.488u {vstore-0.5} 2.0u {vstore-0.5} 2.05u {vlow} 2.8u {vlow} 2.805u {vstore+over} 3.01u {vstore}
+ 3.485u {vstore} 3.488u {vstore+5m} 4.0u {vstore+5m} 4.05u {vlow} 4.8u {vlow} 4.805u {vstore+over} 5.01u {vstore}
+ 5.485u {vstore} 5.488u {vstore-5m} 6.0u {vstore-5m} 6.05u {vlow} 6.8u {vlow} 6.805u {vstore+over} 7.01u {vstore}
+ 7.485u {vstore} 7.488u {vstore+0.5} 8.0u {vstore+0.5} 8.05u {vlow} 8.8u {vlow} 8.805u {vstore+over} 9.01u {vstore}
+ 9.485u {vstore} 9.488u {vstore-0.5} 10.0u {vstore-0.5} 10.05u {vlow} 10.8u {vlow} 10.805u {vstore+over} 11.01u {vstore} )
rsw swdrv sw 10
csw sw 0 15p

xdut sw vst_ctl qp gate_up vcm early done vctl 0 sampler

* logic inputs at early and done, on their own supply
vlogic vlogic 0 {vdd}
xlen earlyload early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlep earlyload early vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldn doneload done 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp doneload done vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.save v(sw) v(qp) v(gate_up) v(early) v(done) v(xdut.strobe) v(xdut.xs) v(xdut.xr) i(vctl) i(vstctl)
.csparam vstore={vstore}
.csparam vdd={vdd}
.csparam tcycle={tcycle}
* steps of up to 2 ns. the truncation check keeps them short through each decision and edge
.tran 0.1n 11u 0 2n

.control
run
let half = vdd/2

* bits, read 400 ns after each strobe
let eplus = -9
let eminus = -9
let ebigplus = -9
let ebigminus = -9
meas tran eplus find v(early) at=3.9u
meas tran eminus find v(early) at=5.9u
meas tran ebigplus find v(early) at=7.9u
meas tran ebigminus find v(early) at=9.9u
if eplus > -1 and eminus > -1
  let early_plus = eplus gt half
  let early_minus = eminus gt half
  let bits_right = early_plus - early_minus
  echo "early_plus = $&early_plus"
  echo "early_minus = $&early_minus"
  echo "bits_right = $&bits_right"
else
  echo "error: early not found in the 5 mv cycles"
end
if ebigplus > -1 and ebigminus > -1
  let early_big_plus = ebigplus gt half
  let early_big_minus = ebigminus gt half
  echo "early_big_plus = $&early_big_plus"
  echo "early_big_minus = $&early_big_minus"
else
  echo "error: early not found in the 0.5 v cycles"
end

* strobe timing in the +5 mv cycle
let tstrobe = -1
meas tran tstrobe trig v(gate_up) val=$&half td=3u rise=1 targ v(xdut.strobe) val=$&half td=3u rise=1
if tstrobe > 0
  let strobe_delay_ns = tstrobe*1e9
  echo "strobe_delay_ns = $&strobe_delay_ns"
else
  echo "error: strobe edge not found"
end
let tdone = -1
meas tran tdone trig v(xdut.strobe) val=$&half td=3u rise=1 targ v(done) val=$&half td=3u rise=1
if tdone > 0
  let done_ns = tdone*1e9
  echo "done_ns = $&done_ns"
else
  echo "error: done edge not found"
end

* attenuator mismatch left by the reset, read as qp starts to fall
let xsend = -9
let xrend = -9
meas tran xsend find v(xdut.xs) at=3.481u
meas tran xrend find v(xdut.xr) at=3.481u
if xsend > -1 and xrend > -1
  let reset_residual_mv = abs(xsend - xrend)*1e3
  echo "reset_residual_mv = $&reset_residual_mv"
else
  echo "error: attenuator levels at the end of reset not found"
end

* energy of the +5 mv cycle
let qctl = 1
let qst = 1e3
meas tran qctl integ i(vctl) from=2.9u to=4.9u
meas tran qst integ i(vstctl) from=2.9u to=4.9u
if qctl < 0
  let vctl_energy_pj = -qctl*vdd*1e12
  echo "vctl_energy_pj = $&vctl_energy_pj"
else
  echo "error: vctl charge not found"
end
if qst < 1e3
  let vst_ctl_energy_pj = -qst*vstore*1e12
  echo "vst_ctl_energy_pj = $&vst_ctl_energy_pj"
else
  echo "error: vst_ctl charge not found"
end

* idle current with sw at the input level
let iidle = 1
meas tran iidle avg i(vctl) from=4.3u to=4.75u
if iidle < 0
  let vctl_idle_na = -iidle*1e9
  echo "vctl_idle_na = $&vctl_idle_na"
else
  echo "error: idle current not found"
end
.endc
.end
