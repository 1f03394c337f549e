oneshot width against trigger spacing and maximum time step
* trtol 1, as in core_yield, because the default of 7 lets a 20 ns step shorten
* code 0 by 0.3% on its own
.option num_threads=1 trtol=1
.csparam vdd={vdd}

vctl vctl 0 {vdd}
vstctl vst_ctl 0 {vstore}
rone vctl one 1k
rzero zero 0 1k

* triggers at 1 us, 2.5 us and 202.5 us
* the first follows the operating point, the second comes 1.5 us after it and the
* third 200 us after the second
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

.control
let half = vdd/2

* pulses 1 and 2 at the 1 ns step, pulses 1 to 3 at the 20 ns step
* the 1 ns run stops before the 200 us rest, which at that step would take most of
* the bench time, so its rested pulse is the one that follows the operating point
let found = 1
let widths = vector(15)
let run = 0
foreach tmax 1n 20n
  if run = 0
    tran 0.1n 4u 0 $tmax
  else
    tran 0.1n 204u 0 $tmax
  end
  let code_index = 0
  foreach code 0 8 15
    foreach pulse 1 2 3
      if run > 0 or $pulse < 3
        let w = -1
        meas tran w trig v(trigdrv) val=$&half rise=$pulse targ v(qp$code) val=$&half fall=$pulse
        if w > 0
          let slot = code_index*5 + run*2 + $pulse - 1
          let widths[slot] = w*1e9
          let wns = w*1e9
          echo "width_{$tmax}_code{$code}_pulse{$pulse}_ns = $&wns"
        else
          echo "error: pulse $pulse of code $code not found at the $tmax step"
          let found = 0
        end
      end
    end
    let code_index = code_index + 1
  end
  let run = run + 1
end

* spread of each code over its five pulses
if found > 0
  let shift = 0
  let code_index = 0
  while code_index < 3
    let low = 1e9
    let high = 0
    let k = 0
    while k < 5
      let slot = code_index*5 + k
      let low = min(low, widths[slot])
      let high = max(high, widths[slot])
      let k = k + 1
    end
    let shift = max(shift, 100*(high/low - 1))
    let code_index = code_index + 1
  end
  echo "width_shift_pct = $&shift"
else
  echo "error: width_shift_pct needs every pulse"
end
.endc
.end
