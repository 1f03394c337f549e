Search logic on the kit's cell transistors
* klu, because it solves the large matrix of the kit cells about a fifth faster than the default
.option num_threads=1 klu
.csparam vdd={vdd}

vctl_source vctl_in 0 {vdd}
vm_ctl vctl_in vctl 0
vclk clk_in 0 pulse(0 {vdd} 2u 2n 2n 1u 2u)
rclk clk_in clk 1k
vrst rst_in 0 pwl(0 0 0.5u 0 0.502u {vdd})
rrst rst_in rst_n 1k
vready ready_in 0 {vdd}
rready ready_in ready 1k
vearly early_in 0 pwl(0 {vdd} 7u {vdd} 7.002u 0)
rearly early_in early 1k

xdut clk rst_n ready early code0 code1 code2 code3 sel0 sel1 sel2 block vctl 0 search

* next stages: one-shot code inputs and dead-time selects
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
csel0 sel0 0 3f
csel1 sel1 0 3f
csel2 sel2 0 3f
cblock block 0 5f

.save v(code0) v(code1) v(code2) v(code3) v(block) v(sel0) v(sel1) v(sel2) v(vctl) i(vm_ctl)
.tran 1n 41u 0 20n

.control
run
let p = -1
let pw = v(vctl)*i(vm_ctl)
meas tran p avg pw from=40u to=41u
let cval = (v(code0) gt $&vdd/2) + 2*(v(code1) gt $&vdd/2) + 4*(v(code2) gt $&vdd/2) + 8*(v(code3) gt $&vdd/2)
let bval = v(block) gt $&vdd/2
let sval = (v(sel0) gt $&vdd/2) + 2*(v(sel1) gt $&vdd/2) + 4*(v(sel2) gt $&vdd/2)
let times   = vector(6)
let expcode = vector(6)
let expblk  = vector(6)
let expsel  = vector(6)
compose times   values 3u 7u 11u 27u 29u 37u
compose expcode values 8 10 8 0 0 0
compose expblk  values 0 0 0 0 1 0
compose expsel  values 4 4 4 7 7 7
let errors = 0
let k = 0
while k < 6
  let t = times[k]
  let c_at = -1
  let b_at = -1
  let s_at = -1
  meas tran c_at find cval at=$&t
  meas tran b_at find bval at=$&t
  meas tran s_at find sval at=$&t
  if abs(c_at - expcode[k]) > 0.1
    let errors = errors + 1
  end
  if abs(b_at - expblk[k]) > 0.1
    let errors = errors + 1
  end
  if abs(s_at - expsel[k]) > 0.1
    let errors = errors + 1
  end
  let k = k + 1
end
if p > -1
  let leak_nw = p*1e9
  echo "vctl_idle_power_nw = $&leak_nw"
else
  echo "error: idle power not measured"
end
echo "search_errors = $&errors"
.endc
.end
