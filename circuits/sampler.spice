.subckt sampler sw vst_ctl qp gate_up vcm early done vctl vss

* reset phase buffers
xq1n qpb qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1p qpb qp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2n qpd qpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2p qpd qpb vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* attenuators
* about 0.54 with the input gate, and the mim stands the 2.5 v overshoot of sw
* four units each, interdigitated in the layout
xcst0 sw xs sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcst1 sw xs sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcst2 sw xs sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcst3 sw xs sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsb0 xs vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsb1 xs vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsb2 xs vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsb3 xs vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrt0 vst_ctl xr sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcrt1 vst_ctl xr sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcrt2 vst_ctl xr sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcrt3 vst_ctl xr sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcrb0 xr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrb1 xr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrb2 xr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrb3 xr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* reset level shifter
* vcm is too far above vss and too close to vctl for a switch driven from vctl,
* so the reset gates swing to vst_ctl
xh1n la qpd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2n reset qpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1p la reset vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2p reset la vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset switches to vcm
* 8 kohm at slow_cold settles the attenuators well inside the shortest qp
xrs xs reset vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr xr reset vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.9 pf on vcm takes the charge of the reset edges
xvcmcap vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* strobe delay
* long channels set about 10 ns in four stages on the extracted cell, where each
* node carries 3 to 6 ff of routing
xc1n c1 gate_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p c1 gate_up vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p c2 c1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3n c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3p c3 c2 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4n c4 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4p c4 c3 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5n dlyb c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc5p dlyb c4 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* strobe gate
* the strobe ends once done is set, so the comparator is precharged again
* before sw rings away from storage
xg1na sp dlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1nb sp done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1pa g1m dlyb vctl vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg1pb sp done g1m vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg2n spb sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2p spb sp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg3n strobe spb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3p strobe spb vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strongarm
* weak tail stretches the decision over several nanoseconds, which also keeps
* it resolved at a 0.5 ns maximum time step
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 8 by 2 um a side keeps the pair mismatch near 1.2 mv. each side is four 2 um
* instances and not m=4, because copies share one mismatch draw, and 2 um devices
* keep the common-centroid layout in the schematic's model bin
xinp0 dp xs tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp1 dp xs tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp2 dp xs tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp3 dp xs tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinm0 dm xr tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinm1 dm xr tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinm2 dm xr tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinm3 dm xr tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch in low-vt devices, 2 by 0.5 um for matching behind the pair gain. with
* standard devices both latch halves sat near 0.6 v in weak inversion at 1.25 v and
* cold, and the drawn cell took 250 ns to decide
xlnp outm outp dp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnm outp outm dm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp outm outp vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpm outp outm vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdp dp strobe vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdm dm strobe vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpop outm strobe vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpom outp strobe vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters
* equal loads on both outputs whatever the latch holds, to avoid hysteresis.
* the low trip point holds im and ip low while both outputs sag together.
xom1n im outm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xom1p im outm vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop1n ip outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop1p ip outp vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit latch
* im rises when xs is above xr
xe1na early ip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe1nb early earlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe1pa e1m ip vctl vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xe1pb early earlyb e1m vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xe2na earlyb im vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2nb earlyb early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2pa e2m im vctl vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xe2pb earlyb early e2m vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94

* done latch
* set by either decision, cleared by the delayed gate_up so that it stays set
* through the start of qp
xd1na done dlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1nb done doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1pa d1m dlyb vctl vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd1pb done doneb d1m vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2na doneb im vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2nb doneb ip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2nc doneb done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2pa d2m im vctl vctl sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.73 as=0.73 pd=5.58 ps=5.58
xd2pb d2n ip d2m vctl sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.73 as=0.73 pd=5.58 ps=5.58
xd2pc doneb done d2n vctl sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.73 as=0.73 pd=5.58 ps=5.58

* latch hold capacitance
* the bit and done latches lie beside sw, which swings 2.5 v in a nanosecond, so each
* latch node carries about 25 fF against coupled kicks, which also keeps the
* simulator's charge check awake on these nodes
xhe vss early vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xheb vss earlyb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd vss done vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb vss doneb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sampler
