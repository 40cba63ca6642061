pin levels and currents after a supply ramp, on skin, lifted, and at ibias 4.5 and 5.5 uA
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

* Four macros, each with its own supply, mid-rail, bias and input sources, so that every pin
* current is read alone: a on skin at 5 uA, b with both electrodes lifted, c at 4.5 uA and
* d at 5.5 uA. The sink gates settle through the start-up ties over about a millisecond,
* so the levels are read from 1.18 to 1.2 ms, and vin of macro a then steps up by 10 mV.
vdda vdda 0 pwl(0 0 10u {vdd})
vddb vddb 0 pwl(0 0 10u {vdd})
vddc vddc 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})

* ibias from a supply of its own, so the vdd pin's current leaves it out
vfeed feed 0 pwl(0 0 10u {vdd})
ibiasa feed ibiasa pwl(0 0 10u 5u)
ibiasb feed ibiasb pwl(0 0 10u 5u)
ibiasc feed ibiasc pwl(0 0 10u 4.5u)
ibiasd feed ibiasd pwl(0 0 10u 5.5u)

vmida vmidga 0 pwl(0 0 10u 0.9)
rmida vmidga vmida 100
vmidb vmidgb 0 pwl(0 0 10u 0.9)
rmidb vmidgb vmidb 100
vmidc vmidgc 0 pwl(0 0 10u 0.9)
rmidc vmidgc vmidc 100
vmidd vmidgd 0 pwl(0 0 10u 0.9)
rmidd vmidgd vmidd 100

vina vinga 0 pwl(0 0 10u 0.9 1.2m 0.9 1.2001m 0.91)
rgena vinga vina 50
vinb vingb 0 pwl(0 0 10u 0.9)
rgenb vingb vinb 50
rgenc vmidgc vinc 50
rgend vmidgd vind 50

* code 32, pins through 1 kohm
vhi hi 0 pwl(0 0 10u {vdd})
rt5a hi t5a 1k
rt4a t4a 0 1k
rt3a t3a 0 1k
rt2a t2a 0 1k
rt1a t1a 0 1k
rt0a t0a 0 1k
rt5b hi t5b 1k
rt4b t4b 0 1k
rt3b t3b 0 1k
rt2b t2b 0 1k
rt1b t1b 0 1k
rt0b t0b 0 1k
rt5c hi t5c 1k
rt4c t4c 0 1k
rt3c t3c 0 1k
rt2c t2c 0 1k
rt1c t1c 0 1k
rt0c t0c 0 1k
rt5d hi t5d 1k
rt4d t4d 0 1k
rt3d t3d 0 1k
rt2d t2d 0 1k
rt1d t1d 0 1k
rt0d t0d 0 1k

xa vdda 0 vina vmida ibiasa ela elb outa t0a t1a t2a t3a t4a t5a 0 mamdera
xb vddb 0 vinb vmidb ibiasb elc eld outb t0b t1b t2b t3b t4b t5b 0 mamdera
xc vddc 0 vinc vmidc ibiasc ele elf outc t0c t1c t2c t3c t4c t5c 0 mamdera
xd vddd 0 vind vmidd ibiasd elg elh outd t0d t1d t2d t3d t4d t5d 0 mamdera

* electrode pads and output loads
cela ela 0 10p
celb elb 0 10p
celc elc 0 10p
celd eld 0 10p
cele ele 0 10p
celf elf 0 10p
celg elg 0 10p
celh elh 0 10p
couta outa 0 5p
coutb outb 0 5p
coutc outc 0 5p
coutd outd 0 5p

* tissue at 3500 pF on a, c and d; b has none
r1a ela mida 2k
rea mida elb 8k
cma mida elb 3500p
r1c ele midc 2k
rec midc elf 8k
cmc midc elf 3500p
r1d elg midd 2k
red midd elh 8k
cmd midd elh 3500p

.control
tran 0.5u 1.3m 0 0.5u uic

* ibias and the vdd pin, the earlier window only to show that the supply has settled
meas tran ibias_v avg v(ibiasa) from=1.18m to=1.2m
meas tran ibias_low_v avg v(ibiasc) from=1.18m to=1.2m
meas tran ibias_high_v avg v(ibiasd) from=1.18m to=1.2m
meas tran supply_a avg i(vdda) from=1.18m to=1.2m
meas tran supply_early_a avg i(vdda) from=1.08m to=1.1m
meas tran supply_low_a avg i(vddc) from=1.18m to=1.2m
meas tran supply_high_a avg i(vddd) from=1.18m to=1.2m
let supply_ua = -supply_a*1e6
let supply_early_ua = -supply_early_a*1e6
let supply_4u5_ua = -supply_low_a*1e6
let supply_5u5_ua = -supply_high_a*1e6

* vmid and vin currents, positive into the macro
meas tran vmid_a avg i(vmida) from=1.18m to=1.2m
meas tran vmid_lifted_a avg i(vmidb) from=1.18m to=1.2m
meas tran vin_a avg i(vina) from=1.18m to=1.2m
meas tran vin_step_a avg i(vina) from=1.28m to=1.3m
meas tran vin_v avg v(vina) from=1.18m to=1.2m
meas tran vin_step_v avg v(vina) from=1.28m to=1.3m
let vmid_na = -vmid_a*1e9
let vmid_lifted_na = -vmid_lifted_a*1e9
let vin_na = -vin_a*1e9
let rin_kohm = (vin_step_v - vin_v)/(vin_a - vin_step_a)/1e3

* electrodes and outputs on skin and lifted
meas tran ela_v avg v(ela) from=1.18m to=1.2m
meas tran elb_v avg v(elb) from=1.18m to=1.2m
meas tran ela_lifted_v avg v(elc) from=1.18m to=1.2m
meas tran elb_lifted_v avg v(eld) from=1.18m to=1.2m
meas tran vout_v avg v(outa) from=1.18m to=1.2m
meas tran vout_lifted_v avg v(outb) from=1.18m to=1.2m
meas tran u_v avg v(xa.u) from=1.18m to=1.2m
meas tran x_v avg v(xa.x) from=1.18m to=1.2m
meas tran y_v avg v(xa.y) from=1.18m to=1.2m

print ibias_v ibias_low_v ibias_high_v supply_ua supply_early_ua supply_4u5_ua supply_5u5_ua
print vmid_na vmid_lifted_na vin_na rin_kohm
print ela_v elb_v ela_lifted_v elb_lifted_v vout_v vout_lifted_v u_v x_v y_v
quit
.endc
.end
