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
.include guard.inc
