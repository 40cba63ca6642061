threshold and input current of each trim pin, one pin ramped at a time from code 32
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vmidsrc vmidg 0 pwl(0 0 10u 0.9)
rmid vmidg vmid 100
ibias vdd ibias pwl(0 0 10u 5u)
rgen vmidg vin 50

* trim pins straight from sources at code 32. From 40 us each pin in turn gets a slot of
* 30 us: 5 us at 0 V, a ramp to vdd over 15 us, 5 us at vdd, then back to its code level.
* A DC sweep of the whole macro needs gmin stepping at every point and takes minutes.
vt0 t0 0 pwl(0 0 45u 0 60u {vdd} 65u {vdd} 65.1u 0)
vt1 t1 0 pwl(0 0 75u 0 90u {vdd} 95u {vdd} 95.1u 0)
vt2 t2 0 pwl(0 0 105u 0 120u {vdd} 125u {vdd} 125.1u 0)
vt3 t3 0 pwl(0 0 135u 0 150u {vdd} 155u {vdd} 155.1u 0)
vt4 t4 0 pwl(0 0 165u 0 180u {vdd} 185u {vdd} 185.1u 0)
vt5 t5 0 pwl(0 0 10u {vdd} 190u {vdd} 190.1u 0 195u 0 210u {vdd})

xdut vdd 0 vin vmid ibias ela elb vout t0 t1 t2 t3 t4 t5 0 mamdera
cela ela 0 10p
celb elb 0 10p
cout vout 0 5p
r1 ela mid 2k
re mid elb 8k
cm mid elb 3500p

.control
tran 0.1u 220u 0 0.1u uic
let half = v(vdd)[length(v(vdd)) - 1]/2

* OP1 is extracted, so the driver inverter's output of pin k is the flat net xarray_offk
foreach bit 0 1 2 3 4 5
  let start = 40e-6 + 30e-6*$bit
  let ramp_from = start + 5e-6
  let ramp_to = start + 20e-6
  let low_from = start + 3e-6
  let high_from = start + 23e-6
  let high_to = start + 25e-6
  let low_at = start + 4.5e-6
  let high_at = start + 24.5e-6
  meas tran threshold_t$bit find v(t$bit) when v(xdut.xop1.xarray_off$bit)=$&half from=$&ramp_from to=$&ramp_to
  meas tran low_t$bit find v(xdut.xop1.xarray_off$bit) at=$&low_at
  meas tran high_t$bit find v(xdut.xop1.xarray_off$bit) at=$&high_at
  meas tran current_low_t$bit avg i(vt$bit) from=$&low_from to=$&ramp_from
  meas tran current_high_t$bit avg i(vt$bit) from=$&high_from to=$&high_to
  let low_current = abs(current_low_t$bit)
  let high_current = abs(current_high_t$bit)
  let current_t$bit = (low_current + high_current + abs(low_current - high_current))/2*1e12
  print threshold_t$bit low_t$bit high_t$bit current_t$bit
end
quit
.endc
.end
