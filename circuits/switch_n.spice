.subckt switch_n on damp sw vin vctl vss

* driver taper
* hvt pull-ups because the 0.15 um pfet_01v8 leaks about 20 na/um at fast_hot
* first stage kept small for a light load on qn_late
xd1n g1 on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p g1 on vctl vctl sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n g2 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2p g2 g1 vctl vctl sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd3n g3 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd3p g3 g2 vctl vctl sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* switch gate falls within 2 ns of on at tt
xd4n gate g3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd4p gate g3 vctl vctl sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=50 ad=1.45 as=1.45 pd=10.58 ps=10.58

* power switch
* 4.25 mm gives 0.25 ohm at vgs = 1.35 v
xsw sw gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=850 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate wiring across the switch array
cgate gate vss 100f

* ring damper
xb1n b1 damp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1p b1 damp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2n dgate b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p dgate b1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 3 um at l = 0.5 gives 1.1 kohm near vin
xdamp sw dgate vin vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends switch_n
