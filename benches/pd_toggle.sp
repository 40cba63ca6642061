chain with the tissue at 3500 pF, put to sleep for 200 us during the measurement
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

* supplies and bias ramp together from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmidsrc vmidg 0 pwl(0 0 10u 0.9)
rmid vmidg vmid 100
ibias vdd ibias pwl(0 0 10u 5u)

* excitation, 100 mV peak at 10 kHz on the ramped mid-rail, 50 ohm source
vexc vexc vmidg sin(0 0.1 10k)
rgen vexc vin 50

* power-down from 0.5 to 0.7 ms
vpd pd 0 pwl(0 0 500u 0 501u {vdd} 700u {vdd} 701u 0)

* trim at code 32, pins through 1 kohm
vhi hi 0 pwl(0 0 10u {vdd})
rt5 hi t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xdut vdd 0 vin vmid ibias ela elb vout t0 t1 t2 t3 t4 t5 pd mamdera

* electrode pads, output load and the tissue r1 + (re || cm)
cela ela 0 10p
celb elb 0 10p
cout vout 0 5p
r1 ela middle 2k
re middle elb 8k
cm middle elb 3500p

.control
tran 0.1u 2.2m 0 0.1u uic

* five whole periods from 1 ms after wake-up, on a uniform grid
linearize v(vout) v(vmid)
let first = 17000
let last = 21999
let wt = 2*pi*10k*time[first,last]
let deviation = v(vout)[first,last] - v(vmid)[first,last]

* fundamental and harmonics by correlation
let harmonic = vector(6)
let k = 1
while k < 6
  let harmonic[k] = 2*sqrt(mean(deviation*sin(k*wt))^2 + mean(deviation*cos(k*wt))^2)
  let k = k + 1
end
let pd_toggle_thd_dbc = 10*log10((harmonic[2]^2 + harmonic[3]^2 + harmonic[4]^2 + harmonic[5]^2)/harmonic[1]^2)
let pd_toggle_vout_mv = harmonic[1]*1e3
print pd_toggle_thd_dbc pd_toggle_vout_mv
.endc
.end
