.subckt switch_p on sw vst vst_ctl gate_up vctl vss

* input inverter
xi0n onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p onb on vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shifter
* pull-downs driven at vctl must overpower the long cross-coupled pmos
xl1n lsa on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n lsb onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1p lsa lsb vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2p lsb lsa vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-on hold
* por is high while vctl is below about 0.9 v and pulls lsb low, which keeps the
* pmos switch off before the vctl side can drive the shifter. the long hvt load
* keeps its current small once vctl is up.
xp0p por vctl vst_ctl vst_ctl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0n por vctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stronger than xl2p so that the shifter always comes up with lsb low
xp1n lsb por vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver taper
xd1n d1 lsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p d1 lsb vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2p d2 d1 vst_ctl vst_ctl sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd3n gate d2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd3p gate d2 vst_ctl vst_ctl sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* power switch
* hvt keeps the leakage from storage low
xsw sw gate vst vst sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=300 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate wiring across the switch array
cgate gate vss 50f

* gate sense
* ratio puts the trip point near vst/2
xs1n sense gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p sense gate vst_ctl vst_ctl sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sense swings to vst_ctl, which only turns this pmos harder off
xs2n gate_up sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p gate_up sense vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends switch_p
