power sequencing, vmid before vdd and ibias late
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

* case a, vmid ramps first and vdd with ibias follow 50 us later
* supplies through 1 ohm, as from a regulator
vdda vsa 0 pwl(0 0 50u 0 60u {vdd})
rsa vsa vdda 1
vmida vmidga 0 pwl(0 0 10u 0.9)
rmida vmidga vmida 100
ibiasa vdda ibiasa pwl(0 0 50u 0 60u 5u)
rgena vmidga vina 50
vhia hia 0 pwl(0 0 50u 0 60u {vdd})

* case b, vdd and vmid ramp together and ibias arrives 50 us later
vddb vsb 0 pwl(0 0 10u {vdd})
rsb vsb vddb 1
vmidb vmidgb 0 pwl(0 0 10u 0.9)
rmidb vmidgb vmidb 100
ibiasb vddb ibiasb pwl(0 0 50u 0 60u 5u)
rgenb vmidgb vinb 50
vhib hib 0 pwl(0 0 10u {vdd})

* trim at code 32, pins through 1 kohm
rt5a hia t5a 1k
rt4a t4a 0 1k
rt3a t3a 0 1k
rt2a t2a 0 1k
rt1a t1a 0 1k
rt0a t0a 0 1k
rt5b hib t5b 1k
rt4b t4b 0 1k
rt3b t3b 0 1k
rt2b t2b 0 1k
rt1b t1b 0 1k
rt0b t0b 0 1k

xa vdda 0 vina vmida ibiasa elaa elba outa t0a t1a t2a t3a t4a t5a 0 mamdera
xb vddb 0 vinb vmidb ibiasb elab elbb outb t0b t1b t2b t3b t4b t5b 0 mamdera

* electrodes, tissue at 3500 pF and output loads
cela elaa 0 10p
celb elba 0 10p
r1a elaa ma 2k
rea ma elba 8k
cma ma elba 3500p
coa outa 0 5p
celc elab 0 10p
celd elbb 0 10p
r1b elab mb 2k
reb mb elbb 8k
cmb mb elbb 3500p
cob outb 0 5p

.control
tran 0.1u 400u 0 0.1u uic
linearize v(xa.u) v(xa.x) v(xa.y) v(outa) v(vmida) v(xb.u) v(xb.x) v(xb.y) v(outb) v(vmidb) i(vmida)

* current drawn from the mid-rail while vdd is still off
* A source's current is positive into its plus node, so the drawn current is its negative.
let drawn = -i(vmida)
let early = time le 50u
let vmid_first_ua = vecmax(drawn*early)*1e6

* settling after the late supply, as in the start-up row
let samples = length(time)
let position = vector(samples)

let worst = abs(v(xa.u) - v(vmida))
let worst = worst + (abs(v(xa.x) - v(vmida)) - worst)*(abs(v(xa.x) - v(vmida)) gt worst)
let worst = worst + (abs(v(xa.y) - v(vmida)) - worst)*(abs(v(xa.y) - v(vmida)) gt worst)
let worst = worst + (abs(v(outa) - v(vmida)) - worst)*(abs(v(outa) - v(vmida)) gt worst)
let last = vecmax((worst gt 0.05)*position)
let settle_vmid_first_us = (time[last] + 0.1u - 59u)*1e6
let settle_vmid_first_us = (settle_vmid_first_us + abs(settle_vmid_first_us))/2

let worst = abs(v(xb.u) - v(vmidb))
let worst = worst + (abs(v(xb.x) - v(vmidb)) - worst)*(abs(v(xb.x) - v(vmidb)) gt worst)
let worst = worst + (abs(v(xb.y) - v(vmidb)) - worst)*(abs(v(xb.y) - v(vmidb)) gt worst)
let worst = worst + (abs(v(outb) - v(vmidb)) - worst)*(abs(v(outb) - v(vmidb)) gt worst)
let last = vecmax((worst gt 0.05)*position)
let settle_bias_late_us = (time[last] + 0.1u - 59u)*1e6
let settle_bias_late_us = (settle_bias_late_us + abs(settle_bias_late_us))/2

* largest output excursion once ibias arrives
let late = time ge 50u
let excursion_bias_late_mv = vecmax(worst*late)*1e3

print vmid_first_ua settle_vmid_first_us settle_bias_late_us excursion_bias_late_mv
quit
.endc
.end
