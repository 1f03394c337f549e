.subckt deadtime qn sel0 sel1 sel2 trig vctl vss

* input
* wide, because qnb carries about 13 ff of routing to the first stage and the gate
xqninvp qnb qn vctl vctl sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xqninvn qnb qn vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* delay line
* a slow and a fast inverter a stage, so every tap rises when qn falls. only the
* falling edge of each slow node is timed, by its nmos length and gate load.
* the lengths are set on the extracted cell, where every slow node carries 3 to
* 4 ff and every tap 7 to 11 ff of routing, so this netlist alone runs fast.
* the fast pmos are five times the minimum width to drive the tap routing
xs1p slow1 qnb vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n slow1 qnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1p tap1 slow1 vctl vctl sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xf1n tap1 slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs2p slow2 tap1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n slow2 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.74 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2 vss slow2 vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=1.16 ad=0.3364 as=0.3364 pd=2.9 ps=2.9
xf2p tap2 slow2 vctl vctl sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xf2n tap2 slow2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs3p slow3 tap2 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3n slow3 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs3 vss slow3 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xf3p tap3 slow3 vctl vctl sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xf3n tap3 slow3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs4p slow4 tap3 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4n slow4 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs4 vss slow4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
xf4p tap4 slow4 vctl vctl sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xf4n tap4 slow4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs5p slow5 tap4 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5n slow5 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf5p tap5 slow5 vctl vctl sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xf5n tap5 slow5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs6p slow6 tap5 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6n slow6 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.61 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs6 vss slow6 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
xf6p tap6 slow6 vctl vctl sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xf6n tap6 slow6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs7p slow7 tap6 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7n slow7 tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs7 vss slow7 vss vss sky130_fd_pr__nfet_01v8 w=1.88 l=1.88 ad=0.5452 as=0.5452 pd=4.34 ps=4.34
xf7p tap7 slow7 vctl vctl sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xf7n tap7 slow7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs8p slow8 tap7 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8n slow8 tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs8 vss slow8 vss vss sky130_fd_pr__nfet_01v8 w=2.54 l=2.54 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
xf8p tap8 slow8 vctl vctl sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xf8n tap8 slow8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select
xselinv0p sel0b sel0 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselinv0n sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselinv1p sel1b sel1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselinv1n sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselinv2p sel2b sel2 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselinv2n sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pairs at twice the minimum width, for the mux routing between rows
xm00an tap1 sel0b mux00 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm00ap tap1 sel0 mux00 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm00bn tap2 sel0 mux00 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm00bp tap2 sel0b mux00 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm01an tap3 sel0b mux01 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm01ap tap3 sel0 mux01 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm01bn tap4 sel0 mux01 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm01bp tap4 sel0b mux01 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm02an tap5 sel0b mux02 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm02ap tap5 sel0 mux02 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm02bn tap6 sel0 mux02 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm02bp tap6 sel0b mux02 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm03an tap7 sel0b mux03 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm03ap tap7 sel0 mux03 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm03bn tap8 sel0 mux03 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm03bp tap8 sel0b mux03 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm10an mux00 sel1b mux10 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm10ap mux00 sel1 mux10 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm10bn mux01 sel1 mux10 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm10bp mux01 sel1b mux10 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm11an mux02 sel1b mux11 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm11ap mux02 sel1 mux11 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm11bn mux03 sel1 mux11 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm11bp mux03 sel1b mux11 vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2an mux10 sel2b muxout vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2ap mux10 sel2 muxout vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2bn mux11 sel2 muxout vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2bp mux11 sel2b muxout vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* gate with qn low
* the timed edge is trigb falling through the nmos stack, so the stack and the
* output pmos are wide and the pull-ups stay small
xg1p trigb muxout vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2p trigb qnb vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1n trigb muxout gm vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xg2n gm qnb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xoutp trig trigb vctl vctl sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xoutn trig trigb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends deadtime
