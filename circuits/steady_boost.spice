.subckt steady_boost sw vin vst vst_ctl vctl vss clk rst_n code0 code1 code2 code3

xbias nbias pbias vcm ready vctl vss bias

* low-side cycle
xpulse clk ready nbias pbias qn qn_late damp threshold vctl vss pulse_n
xswn qn_late damp sw vin vctl vss switch_n

* high-side cycle
xdead qn sel0 sel1 sel2 trig vctl vss deadtime
xshot trig ready block code0 code1 code2 code3 nbias pbias threshold qp vctl vss oneshot
xswp qp sw vst vst_ctl gate_up vctl vss switch_p

* search
xsamp sw vst_ctl qp gate_up vcm early done vctl vss sampler
xsearch clk rst_n ready early code0 code1 code2 code3 sel0 sel1 sel2 block vctl vss search

.ends steady_boost
