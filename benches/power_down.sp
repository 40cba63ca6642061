power-down current after a long drift, and wake-up against a normal start
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

.param wake = 20m

* Each case has its own supply, which feeds its bias current too. vmid and vin are
* common, vin held at vmid through the generator's 50 ohm.
vmidsrc vmidg 0 pwl(0 0 10u 0.9)
rmid vmidg vmid 100
rgen vmidg vin 50
vhi hi 0 pwl(0 0 10u {vdd})

* case a, power-down at 100 us and the bias off from 120 us
vdda vdda 0 pwl(0 0 10u {vdd})
ibiasa vdda ibiasa pwl(0 0 10u 5u 120u 5u 121u 0)
vpda pda 0 pwl(0 0 100u 0 101u {vdd})

* case b, power-down at 100 us with the bias on, and wake-up
vddb vddb 0 pwl(0 0 10u {vdd})
ibiasb vddb ibiasb pwl(0 0 10u 5u)
vpdb pdb 0 pwl(0 0 100u 0 101u {vdd} {wake} {vdd} {wake + 1u} 0)

* case n, a normal start at the moment of wake-up, as the power bench starts
vddn vddn 0 pwl(0 0 {wake} 0 {wake + 10u} {vdd})
ibiasn vddn ibiasn pwl(0 0 {wake} 0 {wake + 10u} 5u)
vmidn vmidgn 0 pwl(0 0 {wake} 0 {wake + 10u} 0.9)
rmidn vmidgn vmidn 100
rgenn vmidgn vinn 50
vhin hin 0 pwl(0 0 {wake} 0 {wake + 10u} {vdd})

* trim at code 32, pins through 1 kohm
rt5 hi t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rt5n hin t5n 1k
rt4n t4n 0 1k
rt3n t3n 0 1k
rt2n t2n 0 1k
rt1n t1n 0 1k
rt0n t0n 0 1k

xa vdda 0 vin vmid ibiasa elaa elba outa t0 t1 t2 t3 t4 t5 pda mamdera
xb vddb 0 vin vmid ibiasb elab elbb outb t0 t1 t2 t3 t4 t5 pdb mamdera
xn vddn 0 vinn vmidn ibiasn elan elbn outn t0n t1n t2n t3n t4n t5n 0 mamdera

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
cele elan 0 10p
celf elbn 0 10p
r1n elan mn 2k
ren mn elbn 8k
cmn mn elbn 3500p
con outn 0 5p

.control
tran 1u 20.4m 0 10u uic

* supply currents in power-down, over the last 2 ms before wake-up
* Without a defined level on the overload detector's output, its drift raised this
* current only after 3 to 10 ms at tt, so the bench waits 20 ms.
meas tran pd_bias_off avg i(vdda) from=18m to=20m
meas tran pd_bias_on avg i(vddb) from=18m to=20m
let pd_supply_na = -pd_bias_off*1e9
let pd_supply_bias_on_ua = -pd_bias_on*1e6

* supply after wake-up against the normal start, both from 250 to 300 us after the edge,
* where the power bench measures
meas tran woken avg i(vddb) from=20.25m to=20.3m
meas tran normal avg i(vddn) from=20.25m to=20.3m
let pd_wake_supply_excess_pct = 100*(woken/normal - 1)

* last sample of any output outside 50 mV of vmid after the falling edge
let worst = abs(v(xb.u) - v(vmid))
let worst = worst + (abs(v(xb.x) - v(vmid)) - worst)*(abs(v(xb.x) - v(vmid)) gt worst)
let worst = worst + (abs(v(xb.y) - v(vmid)) - worst)*(abs(v(xb.y) - v(vmid)) gt worst)
let worst = worst + (abs(v(outb) - v(vmid)) - worst)*(abs(v(outb) - v(vmid)) gt worst)
let awake = time gt 20m
let samples = length(time)
let position = vector(samples)
let last = vecmax((worst gt 0.05)*awake*position)
let pd_wake_settling_us = (time[last] - 20m)*1e6
let pd_wake_settling_us = (pd_wake_settling_us + abs(pd_wake_settling_us))/2

* outputs and electrodes at high impedance while asleep, so they rest at vin's level
let asleep = (time gt 18m)*(time lt 20m)
let held = abs(v(xa.u) - v(vin))
foreach node xa.x xa.y outa elaa elba xb.u xb.x xb.y outb elab elbb
  let held = held + (abs(v($node) - v(vin)) - held)*(abs(v($node) - v(vin)) gt held)
end
let pd_output_offset_mv = vecmax(held*asleep)*1e3
print pd_supply_na pd_supply_bias_on_ua pd_wake_supply_excess_pct pd_wake_settling_us pd_output_offset_mv
quit
.endc
.end
