input admittance of vin and the vout amplitude at 10 kHz over the vmid level
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

vdd vdd 0 {vdd}
vmidsrc vmidg 0 0.9
rmid vmidg vmid 100
* ibias from a supply of its own, so the vdd pin's current leaves it out
vfeed feed 0 {vdd}
ibias feed ibias 5u
* 100 mV peak excitation on vmid, 50 ohm source, its current read at the pin
vexc vexc vmidg dc 0 ac 0.1
rgen vexc vinsense 50
vsense vinsense vin 0

vhi hi 0 {vdd}
rt5 hi t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xdut vdd 0 vin vmid ibias ela elb vout t0 t1 t2 t3 t4 t5 0 mamdera
cela ela 0 10p
celb elb 0 10p
cout vout 0 5p
r1 ela mid 2k
re mid elb 8k
cm mid elb 3500p

.control
* the operating point, which the driver compares with the transient's
op
let supply_ua = -i(vdd)*1e6
let vout_v = v(vout)
let u_v = v(xdut.u)
let x_v = v(xdut.x)
let y_v = v(xdut.y)
print supply_ua vout_v u_v x_v y_v

* input admittance at 10 kHz, positive current into vin
ac lin 1 10k 10k
let admittance = i(vsense)/v(vin)
let cin_pf = imag(admittance)/(2*pi*10k)*1e12
let gin_us = real(admittance)*1e6
print cin_pf gin_us

* vout amplitude over the vmid level, vin and vmid moving together
foreach level 0.80 0.81 0.82 0.83 0.84 0.85 0.86 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00
  alter vmidsrc dc = $level
  op
  let sweep_supply = -i(vdd)*1e6
  let sweep_offset = (v(vout) - v(vmid))*1e3
  set sweep_supply_value = "$&sweep_supply"
  set sweep_offset_value = "$&sweep_offset"
  ac lin 1 10k 10k
  let sweep_amplitude = mag(v(vout))*1e3
  echo "sweep $level $&sweep_amplitude $sweep_supply_value $sweep_offset_value"
end
quit
.endc
.end
