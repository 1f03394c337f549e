.include board.inc

* storage side at rest
* storage has been charged for long, so the power-on hold has already turned the pmos
* off and sw rests at vin. from 0 v the pmos gate would start low and ring the inductor
.ic v(sw)=0.06 v(vst)={vstore} v(vst_ctl)={vstore} v(xdut.xswp.por)={vstore} v(xdut.xswp.lsa)={vstore}
+ v(xdut.xswp.d1)={vstore} v(xdut.xswp.gate)={vstore}

* start-up damping
* 2 kohm across the inductor for the first microsecond, while the rail is at most
* 0.15 v. the cells that start from 0 v under uic settle within a nanosecond and leave sw
* 8 uv off vin, and the undamped inductor then rang at 3.6 mhz for 50 us, which the
* truncation check followed at 10 ns steps on the 1 ms ramp
bstart sw vin i=v(sw,vin)*u(1u-time)/2k

.save v(vst) i(vm_l) v(vctl) v(xdut.ready)

.control
run
let vst_min = -1
let il_max = -1
let il_min = 1
meas tran vst_min min v(vst)
meas tran il_max max i(vm_l)
meas tran il_min min i(vm_l)
let ready_time = -1
meas tran ready_time when v(xdut.ready)=$&vdd/2 rise=1
if vst_min > 0
  let loss_mv = ($&vstore - vst_min)*1e3
  echo "storage_loss_mv = $&loss_mv"
else
  echo "error: storage voltage not measured"
end
if il_max > -1
  let il_peak_ma = 1e3*max(abs(il_max), abs(il_min))
  echo "il_peak_ma = $&il_peak_ma"
else
  echo "error: inductor current not measured"
end
if ready_time > 0
  let ready_us = ready_time*1e6
  echo "ready_us = $&ready_us"
else
  echo "error: ready never rose"
end
.endc
