start-up with the excitation held at vmid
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

vhi hi 0 pwl(0 0 10u {vdd})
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
tran 0.1u 300u 0 0.1u uic
meas tran end_supply avg i(vdd) from=280u to=300u
let end_supply_ua = -end_supply*1e6
set end_supply_value = "$&end_supply_ua"

* dc tissue current at the end, with the membrane charged
meas tran ela_end find v(ela) at=300u
meas tran elb_end find v(elb) at=300u
let dc_tissue_na = abs(ela_end - elb_end)/10k*1e9
set dc_tissue_value = "$&dc_tissue_na"
linearize v(xdut.u) v(xdut.x) v(xdut.y) v(vout) v(vmid)

* last sample of any output outside 50 mV of vmid
let worst = abs(v(xdut.u) - v(vmid))
let worst = worst + (abs(v(xdut.x) - v(vmid)) - worst)*(abs(v(xdut.x) - v(vmid)) gt worst)
let worst = worst + (abs(v(xdut.y) - v(vmid)) - worst)*(abs(v(xdut.y) - v(vmid)) gt worst)
let worst = worst + (abs(v(vout) - v(vmid)) - worst)*(abs(v(vout) - v(vmid)) gt worst)
let outside = worst gt 0.05
let samples = length(time)
let position = vector(samples)
let last = vecmax(outside*position)

* vdd reaches 90 % at 9 us of the ramp, and an output that is in by then counts as zero
let settle_us = (time[last] + 0.1u - 9u)*1e6
let settle_us = (settle_us + abs(settle_us))/2
let final_mv = worst[samples - 1]*1e3
let end_supply_ua = $end_supply_value
let dc_tissue_na = $dc_tissue_value
print settle_us final_mv end_supply_ua dc_tissue_na
quit
.endc
.end
