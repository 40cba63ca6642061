idle power with the excitation off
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
* the bias current is drawn from vdd too and is counted
vbias vdd biasfeed 0
ibias biasfeed ibias pwl(0 0 10u 5u)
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
cm mid elb 2500p

.control
tran 0.5u 300u 0 0.5u uic
let drawn = -v(vdd)*i(vdd)
meas tran supply_w avg drawn from=250u to=300u
let power_uw = supply_w*1e6
print power_uw
quit
.endc
.end
