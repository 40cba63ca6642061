chain with the tissue at 1500 and 3500 pF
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
ibiasa vdd ibiasa pwl(0 0 10u 5u)
ibiasb vdd ibiasb pwl(0 0 10u 5u)

* excitation, 100 mV peak at 10 kHz on the ramped mid-rail, 50 ohm source
vexc vexc vmidg sin(0 0.1 10k)
rgena vexc vina 50
rgenb vexc vinb 50

* trim at code 32, pins through 1 kohm
vhi hi 0 pwl(0 0 10u {vdd})
rt5a hi t5 1k
rt4a t4 0 1k
rt3a t3 0 1k
rt2a t2 0 1k
rt1a t1 0 1k
rt0a t0 0 1k

xa vdd 0 vina vmid ibiasa ela elb outa t0 t1 t2 t3 t4 t5 0 mamdera
xb vdd 0 vinb vmid ibiasb elc eld outb t0 t1 t2 t3 t4 t5 0 mamdera

* electrode pads and output loads
cela ela 0 10p
celb elb 0 10p
celc elc 0 10p
celd eld 0 10p
couta outa 0 5p
coutb outb 0 5p

* tissue r1 + (re || cm), current sensed by a zero source
vsa ela ta 0
r1a ta ma 2k
rea ma elb 8k
cma ma elb 1500p
vsb elc tb 0
r1b tb mb 2k
reb mb eld 8k
cmb mb eld 3500p

.control
tran 0.1u 1.2m 0 0.1u uic

* five whole periods after settling, on a uniform grid
linearize v(outa) v(outb) v(vmid) i(vsa) i(vsb)
let first = 7000
let last = 11999
let wt = 2*pi*10k*time[first,last]
let deviation_a = v(outa)[first,last] - v(vmid)[first,last]
let deviation_b = v(outb)[first,last] - v(vmid)[first,last]
let ia = i(vsa)[first,last]
let ib = i(vsb)[first,last]

* fundamental and harmonics by correlation
let ha = vector(6)
let hb = vector(6)
let k = 1
while k < 6
  let ha[k] = 2*sqrt(mean(deviation_a*sin(k*wt))^2 + mean(deviation_a*cos(k*wt))^2)
  let hb[k] = 2*sqrt(mean(deviation_b*sin(k*wt))^2 + mean(deviation_b*cos(k*wt))^2)
  let k = k + 1
end
let amp_ia = 2*sqrt(mean(ia*sin(wt))^2 + mean(ia*cos(wt))^2)
let amp_ib = 2*sqrt(mean(ib*sin(wt))^2 + mean(ib*cos(wt))^2)

let thd1500_dbc = 10*log10((ha[2]^2 + ha[3]^2 + ha[4]^2 + ha[5]^2)/ha[1]^2)
let thd3500_dbc = 10*log10((hb[2]^2 + hb[3]^2 + hb[4]^2 + hb[5]^2)/hb[1]^2)
let sensitivity_uv_pf = (hb[1] - ha[1])/2000*1e6
let proportional_err_pct = 100*abs((hb[1]/amp_ib)/(ha[1]/amp_ia) - 1)
let vout1500_mv = ha[1]*1e3
let vout3500_mv = hb[1]*1e3
let tissue1500_ua = amp_ia*1e6
let tissue3500_ua = amp_ib*1e6
print thd1500_dbc thd3500_dbc sensitivity_uv_pf proportional_err_pct
print vout1500_mv vout3500_mv tissue1500_ua tissue3500_ua
.endc
.end
