deadtime testbench: eight fixed selects side by side, plus a select change while qn is high
.option num_threads=1

vctl vctl 0 {vdd}
vctl7 vctl7 0 {vdd}

* static levels through 1 kohm
rone vctl one 1k
rzero zero 0 1k

* qn low from 50 to 100 ns and from 300 to 350 ns, 2 ns edges
vqn qndrv 0 pwl(0 {vdd} 50n {vdd} 52n 0 100n 0 102n {vdd} 300n {vdd} 302n 0 350n 0 352n {vdd})

* select steps from 0 to 7 and back while qn is high
vsel seldrv 0 pwl(0 0 150n 0 152n {vdd} 250n {vdd} 252n 0)

* delay line driven through 1 kohm and loaded by a real one-shot at code 8
.subckt dline qndrv sel0 sel1 sel2 trig dvctl vctl
rqn qndrv qn 1k
xdut qn sel0 sel1 sel2 trig dvctl 0 deadtime
xbias nbias pbias vcm ready vctl 0 bias
* the one-shot is only the load of trig here, so its threshold input is tied low
xshot trig ready 0 0 0 0 vctl nbias pbias 0 qp vctl 0 oneshot
* pmos driver and sampler inputs
cqp qp 0 30f
.ends dline

xd0 qndrv zero zero zero trig0 vctl  vctl dline
xd1 qndrv one  zero zero trig1 vctl  vctl dline
xd2 qndrv zero one  zero trig2 vctl  vctl dline
xd3 qndrv one  one  zero trig3 vctl  vctl dline
xd4 qndrv zero zero one  trig4 vctl  vctl dline
xd5 qndrv one  zero one  trig5 vctl  vctl dline
xd6 qndrv zero one  one  trig6 vctl  vctl dline
xd7 qndrv one  one  one  trig7 vctl7 vctl dline
rsel seldrv selg 1k
xdg qndrv selg selg selg trigg vctl vctl dline

.save v(xd0.qn) v(trig0) v(trig1) v(trig2) v(trig3) v(trig4) v(trig5) v(trig6) v(trig7) v(trigg) i(vctl7)
.csparam vdd={vdd}
.tran 0.05n 400n 0 0.2n

.control
run
let half = vdd/2
foreach sel 0 1 2 3 4 5 6 7
  let dly = -1
  meas tran dly trig v(xd0.qn) val=$&half fall=1 targ v(trig$sel) val=$&half rise=1
  if dly > 0
    let dns = dly*1e9
    echo "delay_sel{$sel}_ns = $&dns"
  else
    echo "error: trig rise of select $sel not found"
  end
end

* qn is high from 102 to 300 ns, trig has fallen by 110 ns
let glitch = -1
meas tran glitch max v(trigg) from=110n to=298n
if glitch > -1
  echo "trig_glitch_v = $&glitch"
else
  echo "error: trig during the select change not found"
end

* one qn cycle of the select 7 line, leakage taken with qn high
let ileak = 1
meas tran ileak avg i(vctl7) from=255n to=295n
let qcyc = 1
meas tran qcyc integ i(vctl7) from=40n to=290n
if ileak < 1 and qcyc < 1
  let ecyc = -(qcyc - ileak*250n)*vdd*1e12
  let pleak = -ileak*vdd*1e9
  let pmean = ecyc*5 + pleak
  echo "energy_cycle_pj = $&ecyc"
  echo "leakage_nw = $&pleak"
  echo "power_5khz_nw = $&pmean"
else
  echo "error: select 7 supply current not found"
end
.endc
.end
