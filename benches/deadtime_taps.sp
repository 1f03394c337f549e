deadtime taps: the eight selects side by side with plain capacitor loads
.option num_threads=1

vctl vctl 0 {vdd}

* static select levels through 1 kohm
rone vctl one 1k
rzero zero 0 1k

* qn low from 50 to 250 ns, 2 ns edges, through 1 kohm
* the long low phase leaves room for the extracted line at slow_cold
vqn qndrv 0 pwl(0 {vdd} 50n {vdd} 52n 0 250n 0 252n {vdd})
rqn qndrv qn 1k

xd0 qn zero zero zero trig0 vctl 0 deadtime
xd1 qn one  zero zero trig1 vctl 0 deadtime
xd2 qn zero one  zero trig2 vctl 0 deadtime
xd3 qn one  one  zero trig3 vctl 0 deadtime
xd4 qn zero zero one  trig4 vctl 0 deadtime
xd5 qn one  zero one  trig5 vctl 0 deadtime
xd6 qn zero one  one  trig6 vctl 0 deadtime
xd7 qn one  one  one  trig7 vctl 0 deadtime
* one-shot trigger input and its wire
ct0 trig0 0 10f
ct1 trig1 0 10f
ct2 trig2 0 10f
ct3 trig3 0 10f
ct4 trig4 0 10f
ct5 trig5 0 10f
ct6 trig6 0 10f
ct7 trig7 0 10f

.save i(vctl) v(qn) v(trig0) v(trig1) v(trig2) v(trig3) v(trig4) v(trig5) v(trig6) v(trig7)
.csparam vdd={vdd}
* steps of up to 0.5 ns. the truncation check keeps them short through each edge
.tran 0.05n 260n 0 0.5n

.control
run
let half = vdd/2
let rising = 1
let last = 0
let found = 1
foreach sel 0 1 2 3 4 5 6 7
  let dly = -1
  meas tran dly trig v(qn) val=$&half fall=1 targ v(trig$sel) val=$&half rise=1
  if dly > 0
    let dns = dly*1e9
    echo "delay_sel{$sel}_ns = $&dns"
    if dly <= last
      let rising = 0
    end
    let last = dly
  else
    echo "error: trig rise of select $sel not found"
    let found = 0
  end
end
if found > 0
  echo "taps_rising = $&rising"
end

* energy of one line over the qn pulse, the eight copies together
let linecharge = 1
meas tran linecharge integ i(vctl) from=40n to=260n
if linecharge < 0
  let cycle_energy_pj = -linecharge*vdd/8*1e12
  echo "cycle_energy_pj = $&cycle_energy_pj"
else
  echo "error: delay line supply charge not found"
end
.endc
.end
