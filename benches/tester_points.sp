tester points, 8 kOhm and 100 kOhm in place of the tissue
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

* Review case DR3: the production tester's two resistors, each on its own macro, in the
* standard fixture. A transient shows what an .ac tester bench cannot: whether x, y, u or
* vout come near a rail at either tester point.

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

* a: 8 kOhm tester point, b: 100 kOhm tester point
xa vdd 0 vina vmid ibiasa ela elb outa t0 t1 t2 t3 t4 t5 0 mamdera
xb vdd 0 vinb vmid ibiasb elc eld outb t0 t1 t2 t3 t4 t5 0 mamdera
rtestera ela elb 8k
rtesterb elc eld 100k

* electrode pads and output loads
cela ela 0 10p
celb elb 0 10p
celc elc 0 10p
celd eld 0 10p
couta outa 0 5p
coutb outb 0 5p

.control
save v(vdd) v(vmid) v(xa.x) v(xa.y) v(xa.u) v(outa) v(xb.x) v(xb.y) v(xb.u) v(outb)
tran 0.1u 0.5m 0 0.1u uic

* the last two whole periods, on a uniform grid
linearize v(vdd) v(vmid) v(xa.x) v(xa.y) v(xa.u) v(outa) v(xb.x) v(xb.y) v(xb.u) v(outb)
let first = 3000
let last = 4999
let rail = v(vdd)[first,last]
let mid = v(vmid)[first,last]

* excursion: peak distance from vmid; headroom: least distance to either rail
let va = v(xa.x)[first,last]
let excursion_8k_x_mv = 1e3*vecmax(abs(va - mid))
let headroom_8k_x_mv = 1e3*vecmin(0.5*rail - abs(va - 0.5*rail))
let va = v(xa.y)[first,last]
let excursion_8k_y_mv = 1e3*vecmax(abs(va - mid))
let headroom_8k_y_mv = 1e3*vecmin(0.5*rail - abs(va - 0.5*rail))
let va = v(xa.u)[first,last]
let excursion_8k_u_mv = 1e3*vecmax(abs(va - mid))
let headroom_8k_u_mv = 1e3*vecmin(0.5*rail - abs(va - 0.5*rail))
let va = v(outa)[first,last]
let excursion_8k_vout_mv = 1e3*vecmax(abs(va - mid))
let headroom_8k_vout_mv = 1e3*vecmin(0.5*rail - abs(va - 0.5*rail))

let vb = v(xb.x)[first,last]
let excursion_100k_x_mv = 1e3*vecmax(abs(vb - mid))
let headroom_100k_x_mv = 1e3*vecmin(0.5*rail - abs(vb - 0.5*rail))
let vb = v(xb.y)[first,last]
let excursion_100k_y_mv = 1e3*vecmax(abs(vb - mid))
let headroom_100k_y_mv = 1e3*vecmin(0.5*rail - abs(vb - 0.5*rail))
let vb = v(xb.u)[first,last]
let excursion_100k_u_mv = 1e3*vecmax(abs(vb - mid))
let headroom_100k_u_mv = 1e3*vecmin(0.5*rail - abs(vb - 0.5*rail))
let vb = v(outb)[first,last]
let excursion_100k_vout_mv = 1e3*vecmax(abs(vb - mid))
let headroom_100k_vout_mv = 1e3*vecmin(0.5*rail - abs(vb - 0.5*rail))

print excursion_8k_x_mv excursion_8k_y_mv excursion_8k_u_mv excursion_8k_vout_mv
print headroom_8k_x_mv headroom_8k_y_mv headroom_8k_u_mv headroom_8k_vout_mv
print excursion_100k_x_mv excursion_100k_y_mv excursion_100k_u_mv excursion_100k_vout_mv
print headroom_100k_x_mv headroom_100k_y_mv headroom_100k_u_mv headroom_100k_vout_mv
.endc
.end
