oneshot width against trigger spacing and maximum time step
* trtol 1, as in core_yield, because the default of 7 lets a 20 ns step shorten
* code 0 by 0.3% on its own
.option num_threads=1 trtol=1
.csparam vdd={vdd}

vctl vctl 0 {vdd}
vstctl vst_ctl 0 {vstore}
rone vctl one 1k
rzero zero 0 1k

* clock edges at 0.5 us and 200.5 us, so pulse_n holds a fresh threshold before the
* first and the third trigger, as in the converter
vclk clkdrv 0 pwl(0 0 0.5u 0 0.505u {vdd} 100.5u {vdd} 100.505u 0 200.5u 0 200.505u {vdd})

* triggers at 16 us, 17.5 us and 217.5 us
* the first follows the operating point and the first qn, the second comes 1.5 us after
* it and the third 200 us after the second
vtrig trigdrv 0 pwl(0 0 16u 0 16.002u {vdd} 17.2u {vdd} 17.202u 0
+ 17.5u 0 17.502u {vdd} 18.7u {vdd} 18.702u 0
+ 217.5u 0 217.502u {vdd} 218.7u {vdd} 218.702u 0)

.subckt shot clkdrv trigdrv code0 code1 code2 code3 qp vctl vst_ctl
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
xdut trig bias_ready 0 code0 code1 code2 code3 nbias pbias threshold qp vctl 0 oneshot
* next stages: switch_p input inverter and level shifter, sampler qp input
xswi0n onb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswi0p onb qp vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswl1n lsa qp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswl2n lsb onb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswl1p lsa lsb vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswl2p lsb lsa vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsampn qpb qp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsampp qpb qp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends shot

* time points every nanosecond over the first two pulses of the fine run
* a breakpoint source bounds the steps only there, because a 1 ns maximum step over the
* first qn would take most of the bench time
vsteps steps 0 pulse(0 1m 15.95u 1n 1n 0 2n)
rsteps steps 0 1g

xs0  clkdrv trigdrv zero zero zero zero qp0  vctl vst_ctl shot
xs8  clkdrv trigdrv zero zero zero one  qp8  vctl vst_ctl shot
xs15 clkdrv trigdrv one  one  one  one  qp15 vctl vst_ctl shot

.save v(trigdrv) v(qp0) v(qp8) v(qp15)

.control
let half = vdd/2

* pulses 1 and 2 at the 1 ns step, pulses 1 to 3 at the 20 ns step
* the 1 ns run stops before the 200 us rest, so its rested pulse is the one that follows
* the first qn
let found = 1
let widths = vector(15)
let run = 0
foreach tmax 1n 20n
  if run = 0
    tran 0.1n 19u 0 20n
  else
    alter @vsteps[pulse] = [ 0 1m 1 1n 1n 0 2n ]
    tran 0.1n 219u 0 20n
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
