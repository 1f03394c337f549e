* thermoelectric generator, 120 mV behind 212 ohm
vgen gen_open 0 0.12
rgen gen_open gen 212
vm_gen gen vin 0

* input capacitor, precharged to the matched point
vm_cin vin cin_top 0
cin cin_top 0 10u ic=0.06

* external inductor with its switching-node capacitance
vm_l vin l_in 0
lext l_in l_mid 100u ic=0
rext l_mid sw 0.3
csw sw 0 15p

* storage
vm_store vst cst_top 0
cstore cst_top 0 100n ic={vstore}

* storage rail of the controller, metered apart
vm_stctl vst vst_ctl 0
vm_ctl vctl_in vctl 0

* clock and reset through a real source impedance
vclk clk_in 0 pulse(0 {vdd} 50u 5n 5n 100u 200u)
rclk clk_in clk 1k
vrst rst_in 0 pwl(0 0 1u 0 1.005u {vdd})
rrst rst_in rst_n 1k

xdut sw vin vst vst_ctl vctl 0 clk rst_n code0 code1 code2 code3 steady_boost

* time-step guard
* breakpoints just before each clock edge, every 50 ns across nMOS turn-off, pMOS
* turn-off and the sample, and every 20 ns for 0.5 us after the falling clock edge.
* after a long idle step the first short step of an event could leave a cell latch
* in its other state unseen by the truncation-error check, so the steps into these
* events are kept short. nothing is connected to it
vguard guard 0 pwl(
+ 0n 0m 80n 1m 90n 0m 95n 1m 11600n 0m 11650n 1m 11700n 0m 11750n 1m 11800n 0m
+ 11850n 1m 11900n 0m 11950n 1m 12000n 0m 12050n 1m 12100n 0m 12150n 1m 12200n 0m 12250n 1m
+ 12300n 0m 12350n 1m 12400n 0m 12450n 1m 12500n 0m 12550n 1m 12600n 0m 12650n 1m 12700n 0m
+ 12750n 1m 12800n 0m 12850n 1m 12900n 0m 12950n 1m 13000n 0m 13050n 1m 13100n 0m 13150n 1m
+ 13200n 0m 13250n 1m 13300n 0m 13350n 1m 13400n 0m 13450n 1m 13500n 0m 13550n 1m 13600n 0m
+ 13650n 1m 13700n 0m 13750n 1m 13800n 0m 13850n 1m 13900n 0m 13950n 1m 14000n 0m 14050n 1m
+ 14100n 0m 14150n 1m 14200n 0m 14250n 1m 14300n 0m 14350n 1m 14400n 0m 14450n 1m 14500n 0m
+ 14550n 1m 14600n 0m 14650n 1m 14700n 0m 14750n 1m 14800n 0m 14850n 1m 14900n 0m 14950n 1m
+ 15000n 0m 15050n 1m 15100n 0m 15150n 1m 15200n 0m 15250n 1m 15300n 0m 15350n 1m 15400n 0m
+ 15450n 1m 15500n 0m 15550n 1m 15600n 0m 100085n 0m 100095n 1m 100100n 0m
+ 100120n 1m 100140n 0m 100160n 1m 100180n 0m 100200n 1m 100220n 0m 100240n 1m 100260n 0m
+ 100280n 1m 100300n 0m 100320n 1m 100340n 0m 100360n 1m 100380n 0m 100400n 1m 100420n 0m
+ 100440n 1m 100460n 0m 100480n 1m 100500n 0m 100520n 1m 100540n 0m 100560n 1m 100580n 0m
+ 100600n 1m 100620n 0m 200000n 0m
+ ) r=0 td=49.9u
rguard guard 0 1g
