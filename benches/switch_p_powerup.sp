switch_p mismatch: pmos gate while vctl ramps with storage charged
.option num_threads=1
.param mc_mm_switch=1
.param tramp=10u

* vctl ramps from 0 v while storage is already charged
vctl vctl 0 pwl(0 0 {tramp} {vdd})
vstore store 0 {vstore}
rstore store vst 1
cstore vst 0 100n
vstctl vst_ctl 0 {vstore}

* switching node at storage through the inductor's stand-in
csw sw 0 15p
rsw sw vst 100k

* qp stays low through 1 kohm
ron on 0 1k

xdut on sw vst vst_ctl gate_up vctl 0 switch_p

* next stage, sampler at gate_up on the same ramp
vcmsrc vcmdrv 0 0.8
rvcm vcmdrv vcm 100k
xsampler sw vst_ctl on gate_up vcm early done vctl 0 sampler

.save v(xdut.gate) v(xdut.lsb)
.tran 1n 12u 0 5n

.control
let worst = 1e6
let lsbworst = -1e6

* 10 us ramp, then the same sample with a 1 ms ramp
run
let gmin = -99
meas tran gmin min v(xdut.gate)
let lsbmax = -99
meas tran lsbmax max v(xdut.lsb)
if gmin > -10 and lsbmax > -10
  let worst = gmin
  let lsbworst = lsbmax*1e6
  echo "gate_min_fast_v = $&gmin"
  echo "lsb_peak_fast_uv = $&lsbworst"
end

* nothing in the 1 ms ramp moves faster than the ramp, so it takes steps of up to 2 us
alterparam tramp=1m
reset
tran 100n 1.2m 0 2u
let gslow = -99
let lsbslow = -99
meas tran gslow min v(xdut.gate)
meas tran lsbslow max v(xdut.lsb)
if gslow > -10 and lsbslow > -10 and worst < 1e5
  let lsbslowuv = lsbslow*1e6
  echo "gate_min_slow_v = $&gslow"
  echo "lsb_peak_slow_uv = $&lsbslowuv"
  if gslow < worst
    let worst = gslow
  end
  if lsbslowuv > lsbworst
    let lsbworst = lsbslowuv
  end
  echo "gate_min_v = $&worst"
  echo "lsb_peak_uv = $&lsbworst"
else
  echo "error: pmos gate not measured on both ramps"
end
.endc
.end
