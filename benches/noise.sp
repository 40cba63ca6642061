dynamic range from the output amplitude over the integrated output noise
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
ibias vdd ibias 5u
* 100 mV peak excitation, 50 ohm source
vexc vexc vmidg dc 0 ac 0.1
rgen vexc vin 50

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
ac lin 1 10k 10k
let amplitude = mag(v(vout))
let signal_rms = amplitude/sqrt(2)

* The last argument keeps every device's integrated noise in noise2, which
* benches/noise_shares.py reads back from the raw file.
noise v(vout) vexc dec 20 100 100k 1
setplot noise2
let noise_uv = onoise_total*1e6
let dr_db = 20*log10(ac1.signal_rms/onoise_total)
let signal_mv = ac1.signal_rms*1e3
print signal_mv noise_uv dr_db

* per-device contributions for the shares
set filetype=ascii
write noise_contributions.raw all
quit
.endc
.end
