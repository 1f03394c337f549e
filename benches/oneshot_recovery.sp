oneshot width against trigger spacing and time step
.option num_threads=1 method=gear reltol=1e-4 trtol=1

vctl vctl 0 {vdd}
vstctl vst_ctl 0 {vstore}
rone vctl one 1k
rzero zero 0 1k

* triggers at 1 us (rested), 2.5 us (1.5 us apart) and 202.5 us (200 us apart)
vtrig trigdrv 0 pwl(0 0 1u 0 1.002u {vdd} 2.2u {vdd} 2.202u 0
+ 2.5u 0 2.502u {vdd} 3.7u {vdd} 3.702u 0
+ 202.5u 0 202.502u {vdd} 203.7u {vdd} 203.702u 0)

.subckt shot trigdrv code0 code1 code2 code3 qp vctl vst_ctl
xbias nbias pbias vcm bias_ready vctl 0 bias
rtrig trigdrv trig 1k
xdut trig bias_ready 0 code0 code1 code2 code3 nbias pbias qp vctl 0 oneshot
xswp qp vst_ctl vst_ctl vst_ctl gate_up vctl 0 switch_p
* sampler qp input
xsampn qpb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsampp qpb qp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends shot

xs0  trigdrv zero zero zero zero qp0  vctl vst_ctl shot
xs8  trigdrv zero zero zero one  qp8  vctl vst_ctl shot
xs15 trigdrv one  one  one  one  qp15 vctl vst_ctl shot

.save v(trigdrv) v(qp0) v(qp8) v(qp15)
.csparam vdd={vdd}
.tran 0.1n 204u 0 20n

.control
let half = vdd/2
let found = 1
let shift = 0
let reference = vector(3)

* 1 ns step, rested and 1.5 us apart
tran 0.1n 4u 0 1n
let k = 0
foreach code 0 8 15
  foreach pulse 1 2
    let w = -1
    meas tran w trig v(trigdrv) val=$&half rise=$pulse targ v(qp$code) val=$&half fall=$pulse
    if w > 0
      if $pulse = 1
        let reference[k] = w
        let wns = w*1e9
        echo "tau_rested_code{$code}_ns = $&wns"
      else
        let change = 100*abs(w/reference[k] - 1)
        let shift = max(shift, change)
      end
    else
      echo "error: pulse $pulse of code $code not found at the 1 ns step"
      let found = 0
    end
  end
  let k = k + 1
end

* 20 ns step, rested, 1.5 us and 200 us apart
tran 0.1n 204u 0 20n
let k = 0
foreach code 0 8 15
  foreach pulse 1 2 3
    let w = -1
    meas tran w trig v(trigdrv) val=$&half rise=$pulse targ v(qp$code) val=$&half fall=$pulse
    if w > 0
      if reference[k] > 0
        let change = 100*abs(w/reference[k] - 1)
        let shift = max(shift, change)
      end
    else
      echo "error: pulse $pulse of code $code not found at the 20 ns step"
      let found = 0
    end
  end
  let k = k + 1
end

if found > 0
  echo "width_shift_pct = $&shift"
else
  echo "error: width_shift_pct needs every pulse"
end
.endc
.end
