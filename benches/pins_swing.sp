vout over four periods at one excitation amplitude, CM 3500 pF
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

.param amplitude=0.1

vdd vdd 0 pwl(0 0 10u {vdd})
vmidsrc vmidg 0 pwl(0 0 10u 0.9)
rmid vmidg vmid 100
ibias vdd ibias pwl(0 0 10u 5u)

* excitation from 20 us, after the supplies, 50 ohm source
vexc vexc vmidg sin(0 {amplitude} 10k 20u)
rgen vexc vin 50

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
tran 0.1u 520u 0 0.1u uic

* on a uniform grid of 0.1 us, from which the driver takes four whole periods from 120 us
linearize v(vout) v(vmid) v(xdut.x) v(xdut.y) v(xdut.u)
set wr_singlescale
wrdata swing.txt v(vout) v(vmid) v(xdut.x) v(xdut.y) v(xdut.u)
let first = 1200
let last = 5199
let vout_min_v = vecmin(v(vout)[first,last])
let vout_max_v = vecmax(v(vout)[first,last])
print vout_min_v vout_max_v
quit
.endc
.end
