.subckt oneshot trig ready block code0 code1 code2 code3 nbias pbias qp vctl vss

* enable
xblkinvp blockb block vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xblkinvn blockb block vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3p1 enb trig vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3p2 enb ready vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3p3 enb blockb vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3n1 enb trig en3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen3n2 en3a ready en3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen3n3 en3b blockb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeninvp en enb vctl vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xeninvn en enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ramp precharge, only while trig is low
* the ramp runs down from vctl through an nbias mirror, so pbias is left unconnected
xpre ramp trig vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp kill
* with trig already high, ready rising or block falling must not start a pulse,
* so the ramp is held expired until trig falls and re-arms it
xrdyinvp readyb ready vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdyinvn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkilltrig ramp trig kill vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkillrdy kill readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkillblk kill block vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nbias decoupling
* holds the shared nbias within about a millivolt while the sink switches, because
* a weak-inversion mirror moves about 3% per millivolt
xnbdec vss nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 25 x iu, switched at the drain
xsink sinkd nbias vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsinksw ramp en sinkd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qpb falls as sinkd rises and rises as the ramp collapses at expiry, so this overlap
* returns both drain steps of the sink to nbias as they happen. driven from enb, it held
* the expiry step until trig fell, and nbias was still recovering at the next pulse
xsinkdum qpb nbias qpb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* trip detector
* strong pmos and weak long nmos put the trip about a pmos threshold below vctl,
* so the ramp ends with every timing capacitor still inverted
xdetp expired ramp vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn expired ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* regenerative pull-down once expired rises
xfb ramp expired fbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfben fbs en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xqpp1 qpm enb vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqpp2 qp expired qpm vctl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqpn1 qp enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqpn2 qp expired vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqpinvp qpb qp vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqpinvn qpb qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code decode
xcinv0p code0b code0 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcinv0n code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinv1p code1b code1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcinv1n code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinv2p code2b code2 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcinv2n code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinv3p code3b code3 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcinv3n code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor4p0 n4a code0 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor4p1 n4b code1 n4a vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor4p2 n4c code2 n4b vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor4p3 c1b code3 n4c vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor4n0 c1b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor4n1 c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor4n2 c1b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor4n3 c1b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1invp c1 c1b vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1invn c1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor3p1 n3a code1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor3p2 n3b code2 n3a vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor3p3 c2b code3 n3b vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor3n1 c2b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor3n2 c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor3n3 c2b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2invp c2 c2b vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2invn c2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand4p0 c15b code0 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand4p1 c15b code1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand4p2 c15b code2 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand4p3 c15b code3 vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand4n0 c15b code0 na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand4n1 na code1 nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand4n2 nb code2 nc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand4n3 nc code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc15invp c15 c15b vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc15invn c15 c15b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* deselected units held at vss
* a floating unit is discharged by the leakage of its open switch while the ramp rests
* at 0 V, so at fast_hot the next pulse depended on the time since the last one.
* the binary holds follow the bit weight like the switches, to keep every unit's load equal
xholdb0 rb0 code0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdb1 rb1 code1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xholdb2 rb2 code2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xholdb3 rb3 code3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xholdc1 rc1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdc2 rc2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdc15 rc15 c15b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timing capacitors, gate on the ramp
* code 0
xcbase vss ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=3.06 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtgc1n ramp c1 rc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgc1p ramp c1b rc1 vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* from code 1
xcc1 vss rc1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.93 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtgc2n ramp c2 rc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgc2p ramp c2b rc2 vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* from code 2
xcc2 vss rc2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=4.04 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtgc15n ramp c15 rc15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgc15p ramp c15b rc15 vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* code 15 only
xcc15 vss rc15 vss vss sky130_fd_pr__nfet_01v8 w=5 l=7.12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* binary 20 ns units
* every unit carries one minimum switch (m follows the weight) so the switch
* parasitics scale with the bit and the middle steps stay equal.
* 1.36 um square units give 20 ns with the switch and hold loads
xtgb0n ramp code0 rb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgb0p ramp code0b rb0 vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb0u0 vss rb0 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xtgb1n ramp code1 rb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xtgb1p ramp code1b rb1 vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcb1u0 vss rb1 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb1u1 vss rb1 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xtgb2n ramp code2 rb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xtgb2p ramp code2b rb2 vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcb2u0 vss rb2 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb2u1 vss rb2 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb2u2 vss rb2 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb2u3 vss rb2 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xtgb3n ramp code3 rb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xtgb3p ramp code3b rb3 vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcb3u0 vss rb3 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb3u1 vss rb3 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb3u2 vss rb3 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb3u3 vss rb3 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb3u4 vss rb3 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb3u5 vss rb3 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb3u6 vss rb3 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xcb3u7 vss rb3 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=1.36 ad=0.3944 as=0.3944 pd=3.3 ps=3.3

.ends oneshot
