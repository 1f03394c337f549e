Search logic supply: leakage with the clock at rest, and energy of one switching cycle
* klu, because it solves the large matrix of the kit cells about a fifth faster than the default
.option num_threads=1 klu
.csparam vdd={vdd}

vctl_source vctl_in 0 {vdd}
vm_ctl vctl_in vctl 0

* clock edges at 3, 5, 7 and 9 us. early falls at 6 us, so the code steps up at 3 us and down at 7 us
vclk clk_in 0 pulse(0 {vdd} 3u 5n 5n 2u 4u)
rclk clk_in clk 1k
vrst rst_in 0 pwl(0 0 0.5u 0 0.505u {vdd})
rrst rst_in rst_n 1k
vready ready_in 0 {vdd}
rready ready_in ready 1k
vearly early_in 0 pwl(0 {vdd} 6u {vdd} 6.005u 0)
rearly early_in early 1k

xdut clk rst_n ready early code0 code1 code2 code3 sel0 sel1 sel2 block vctl 0 search

* next stages: one-shot code and block inputs, dead-time select inputs
vload vload 0 {vdd}
xc0n c0l code0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc0p c0l code0 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc1n c1l code1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1p c1l code1 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc2n c2l code2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p c2l code2 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc3n c3l code3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc3p c3l code3 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs0n s0l sel0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0p s0l sel0 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1n s1l sel1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p s1l sel1 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2n s2l sel2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p s2l sel2 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbln bll block 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xblp bll block vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.save v(vctl) i(vm_ctl)
.tran 1n 11u 0 20n

.control
run
let power = v(vctl)*i(vm_ctl)

* leakage in the state after each edge, so that a state-dependent leakage is not
* taken for switching energy
let leakhigh = -1
let leaklow = -1
let risecharge = -1
let fallcharge = -1
meas tran leakhigh avg power from=7.5u to=8.5u
meas tran leaklow avg power from=9.5u to=10.5u
meas tran risecharge integ power from=6.99u to=7.5u
meas tran fallcharge integ power from=8.99u to=9.5u
if leakhigh > 0 and leaklow > 0 and risecharge > 0 and fallcharge > 0
  let idle_power_nw = (leakhigh + leaklow)/2*1e9
  let cycle_energy_pj = (risecharge - leakhigh*0.51u + fallcharge - leaklow*0.51u)*1e12
  echo "idle_power_nw = $&idle_power_nw"
  echo "cycle_energy_pj = $&cycle_energy_pj"
else
  echo "error: search supply not measured"
end
.endc
.end
