.subckt pulse_n clk ready nbias pbias qn qn_late damp threshold vctl vss

* clk buffer, delays qn behind damp
xclkap clka clk vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkan clka clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkbp clkb clka vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkbn clkb clka vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable, clk and armed
xenp1 enb clkb vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenp2 enb armed vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn1 enb clkb enmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn2 enmid armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeninvp en enb vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeninvn en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* expiry, det is low from the trip until clk falls
* det moves only a few mV/ns at the trip and takes a kick from qnb through xtldrun,
* so a schmitt trigger and two inverters square it up before qn
xdet1p1 det1p det vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet1p2 det1 det det1p vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet1p3 det1p det1 vss vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet1n1 det1n det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet1n2 det1 det det1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet1n3 det1n det1 vctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet2p det2 det1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet2n det2 det1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet3p detb det2 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet3n detb det2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xexpp1 expb en vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xexpp2 expb detb vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xexpn1 expb en expmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xexpn2 expmid detb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* qn = en and not expired
xqnp1 qnmid enb vctl vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqnp2 qn detb qnmid vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqnn1 qn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqnn2 qn detb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqnbp qnb qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqnbn qnb qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tau_n timer
* the ramp and the threshold are both made from the unit current, so tau_n follows
* the resistor and the gate oxide and not the bias current or a device threshold.
* the ramp and threshold sources are 8 by 4 um, which gives 0.9 of a unit at a third of
* the 2 by 2 um unit's threshold mismatch, and each is its own instance to draw its own
xtsrc tsrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtsw ramp qnb tsrc vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrst ramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate on vctl, so the channel stays inverted over the whole ramp
xtcap ramp vctl ramp vss sky130_fd_pr__nfet_01v8 w=12.48 l=12.48 ad=3.619 as=3.619 pd=25.54 ps=25.54

* ramp head start
* inj climbs to vctl at one unit within a few us and lifts the ramp by vctl*cinj/cramp.
* the head start is worth vctl*cinj/iu, which grows as the unit current falls, and it
* cancels the comparator lag and most of the remaining corner spread.
* it is not taken from tsrc because xtsw stops passing charge once tsrc is a pmos vth above 0 V
xisrc isrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisw inj qnb isrc vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cleared with the ramp, not at the trip, so the ramp is not kicked below vref as qn falls
xirst inj enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicap ramp inj sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7

* threshold
* four sources in 0.8 of the bias resistor, about 220 mV at tt. it runs only while qn is high,
* and vref falls to 0 V after the trip, which leaves the frozen ramp above it
xrsrc1 rsrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsrc2 rsrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsrc3 rsrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsrc4 rsrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsw vref qnb rsrc vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrref vref vss vss sky130_fd_pr__res_high_po_0p35 l=2952

* comparator tail
* eight units while qn is high keep the lag near 0.7 us. a trickle of about 2 nA holds the
* decision after the trip, so det stays low until clk falls. it is never switched off, so ctail
* waits near 0.8 V and the first cycle after ready starts like the others. from 0 V the tail
* step coupled into clb through the pair's well and tripped that cycle within a microsecond
xcmain cmain pbias vctl vctl sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmsw ctail qnb cmain vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchold ctail pbias vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair and mirror
* wide pmos pair with wells on the tail, for headroom above a 200 mV threshold at 1.25 V.
* 16 by 2 um holds its offset near 1 mV
xcin1 cla ramp ctail ctail sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcin2 clb vref ctail ctail sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcda cla cla vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdb clb cla vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrst clb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pbias kick cancellation
* the switched source drains step by about vctl/3 at each qn edge and couple into pbias
* through their overlap. a copy of qn steps this cap the other way, so the shared pbias
* and through it nbias stay within about a millivolt as the one-shot starts
xcanp cancel qnb vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcann cancel qnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancap cancel pbias sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* second stage
* small gate keeps clb light, same w/l as the mirror at a quarter of its current
xtdet det clb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtload detsrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up released after the trip, so det holds low with no bistable state and no current
xtldrun det qnb detsrc vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtldidle det en detsrc vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* damp timer, runs from the trip until clk falls
xdsrc dsrc pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsw dramp expb dsrc vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrst dramp expb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdcap dramp vctl dramp vss sky130_fd_pr__nfet_01v8 w=2.2 l=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98
xddet ddet dramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdload1 dload pbias vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdload2 ddet pbias dload vctl sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddet1p ddet1 ddet vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xddet1n ddet1 ddet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xddet2p ddet2 ddet1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xddet2n ddet2 ddet1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* damp = not (clk and armed and not expired)
* armed in place of ready holds the damper on through a high phase in which ready rises
xdmp1 damp clk vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdmp2 damp armed vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdmp3 damp ddet2 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdmn1 damp clk dmid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdmn2 dmid1 armed dmid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdmn3 dmid2 ddet2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* qn_late falling-edge delay
* kept short, because the one-shot and the pmos driver add only about 1.5 ns to
* the dead-time tap while the nmos driver takes about 1.7 ns; longer channels here
* turned the pmos on with the nmos still conducting
xlat1p late1 qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlat1n late1 qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlat2p late2 late1 vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlat2n late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* qn_late = ready and (qn or delayed qn)
* ready also holds qn_late low while the delay chain powers up
xorp1 ormid qn vctl vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xorp2 lateb late2 ormid vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xorp3 lateb ready vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xorn1 lateb qn ormidn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xorn2 lateb late2 ormidn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xorn3 ormidn ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutp qn_late lateb vctl vctl sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn qn_late lateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* arm latch
* armed follows ready while clk is low, holds while clk is high and falls at once with ready,
* so a ready that rises inside a high phase waits for the next rising edge to start qn.
* placed last, because the kit draws mismatch in instance order and devices ahead of the
* timer would give every tau_n mismatch sample a new draw
* own minimum inverter, which adds about 2 fF to clk and leaves clka, clkb and the qn edge alone
xarmclkp clkinv clk vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmclkn clkinv clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* armedb = not (ready and (clkinv or armed)). static, so no keeper has to be overpowered,
* and with ready low its only dc state is armed low, from the first volts of the ramp
xarmp1 armedb ready vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmp2 armp clkinv vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmp3 armedb armed armp vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmn1 armedb ready armn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmn2 armn clkinv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmn3 armn armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, because armed settles a half period before the edge that it enables
xarminvp armed armedb vctl vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarminvn armed armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drain pull-ups
* the switched source drains return to vctl at once when qn falls, so their step meets the
* cancellation step at the same instant. left to the sources, they rose over about 0.5 us,
* and pbias dipped by 10 mV just as the one-shot started
xtpull tsrc qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpull rsrc qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpull cmain qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipull isrc qn vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold hold for the one-shot
* vref collapses once qn falls, so the switch opens on qn itself, ahead of qnb cutting the
* threshold sources. the dummy on qnb takes back the channel charge that the switch leaves
* on the hold node, and the hold is 0.5 pF so that vref still settles within a few us of qn rising
xthsw threshold qn vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xthdum threshold qnb threshold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthcap threshold vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends pulse_n
