.subckt bias nbias pbias vcm ready vctl vss

* beta-multiplier core
* xn1 and xp2 are the unit diodes that every block mirrors (20 nA)
xp1 nbias pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 pbias pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8x wide, about 73 mV across the resistor in weak inversion
xn2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 3.7 Mohm, trimmed for 20.0 nA at tt
xr degen vss vss sky130_fd_pr__res_high_po_0p35 l=3690

* pbias decoupling
* the pulse_n timer switches kick pbias by 5 to 8 mV without it, which moves a
* weak-inversion mirror by 15 to 25%. it is only 0.5 pF because more slows the start-up
xcpb pbias vctl pbias vss sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* kick is lifted by the rail ramp and pulls pbias down until nbias current discharges it,
* so no current is left once the core runs
xkickcap vctl kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkick pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickoff kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common level
* two units in series give about 10 nA into two diodes sized for 0.8 V
xpcm1 cmsrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcm2 vcm pbias cmsrc vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncm1 vcm vcm cmmid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncm2 cmmid cmmid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 1 pF against sampler reset charge sharing
xccm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ready
* half a unit charges 0.45 pF once kick has fallen, so ready waits out the start-up overshoot
xrdyclr rdyramp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdysrc1 rdysrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdysrc2 rdyramp pbias rdysrc vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrdy rdyramp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* long first stage limits the crossbar current of the slow ramp
xinv1p rdyb rdyramp vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1n rdyb rdyramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p ready rdyb vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n ready rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
