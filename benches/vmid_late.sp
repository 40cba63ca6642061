vmid arriving 50 us after vdd and ibias, against a normal start
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

* late case, vdd and ibias ramp together, vmid 50 us later with vin already at 0.9 V
* supplies through 1 ohm, as from a regulator
vddl vsl 0 pwl(0 0 10u {vdd})
rsl vsl vddl 1
vmidl vmidgl 0 pwl(0 0 50u 0 60u 0.9)
rmidl vmidgl vmidl 100
ibiasl vddl ibiasl pwl(0 0 10u 5u)
vinl vingl 0 pwl(0 0 10u 0.9)
rgenl vingl vinl 50
vhil hil 0 pwl(0 0 10u {vdd})

* normal case, vdd, vmid and ibias ramp together
vddn vsn 0 pwl(0 0 10u {vdd})
rsn vsn vddn 1
vmidn vmidgn 0 pwl(0 0 10u 0.9)
rmidn vmidgn vmidn 100
ibiasn vddn ibiasn pwl(0 0 10u 5u)
rgenn vmidgn vinn 50
vhin hin 0 pwl(0 0 10u {vdd})

* trim at code 32, pins through 1 kohm
rt5l hil t5l 1k
rt4l t4l 0 1k
rt3l t3l 0 1k
rt2l t2l 0 1k
rt1l t1l 0 1k
rt0l t0l 0 1k
rt5n hin t5n 1k
rt4n t4n 0 1k
rt3n t3n 0 1k
rt2n t2n 0 1k
rt1n t1n 0 1k
rt0n t0n 0 1k

xl vddl 0 vinl vmidl ibiasl elal elbl outl t0l t1l t2l t3l t4l t5l 0 mamdera
xn vddn 0 vinn vmidn ibiasn elan elbn outn t0n t1n t2n t3n t4n t5n 0 mamdera

* electrodes, tissue at 3500 pF and output loads
cela elal 0 10p
celb elbl 0 10p
vtissue elal tl 0
r1l tl ml 2k
rel ml elbl 8k
cml ml elbl 3500p
col outl 0 5p
celc elan 0 10p
celd elbn 0 10p
r1n elan mn 2k
ren mn elbn 8k
cmn mn elbn 3500p
con outn 0 5p

.control
tran 0.1u 400u 0 0.1u uic
meas tran late_supply avg i(vddl) from=350u to=400u
meas tran normal_supply avg i(vddn) from=350u to=400u
let vmid_late_supply_ua = -late_supply*1e6
let normal_supply_ua = -normal_supply*1e6
set late_value = "$&vmid_late_supply_ua"
set normal_value = "$&normal_supply_ua"
linearize v(xl.u) v(xl.x) v(xl.y) v(outl) v(vmidl) i(vtissue)

* settling after vmid arrives, as in the start-up row
let samples = length(time)
let position = vector(samples)
let worst = abs(v(xl.u) - v(vmidl))
let worst = worst + (abs(v(xl.x) - v(vmidl)) - worst)*(abs(v(xl.x) - v(vmidl)) gt worst)
let worst = worst + (abs(v(xl.y) - v(vmidl)) - worst)*(abs(v(xl.y) - v(vmidl)) gt worst)
let worst = worst + (abs(v(outl) - v(vmidl)) - worst)*(abs(v(outl) - v(vmidl)) gt worst)
let last = vecmax((worst gt 0.05)*position)
let settle_vmid_late_us = (time[last] + 0.1u - 59u)*1e6
let settle_vmid_late_us = (settle_vmid_late_us + abs(settle_vmid_late_us))/2

* dc tissue current while vmid is still off
let waiting = (time ge 10u)*(time le 50u)
let vmid_late_tissue_ua = vecmax(abs(i(vtissue))*waiting)*1e6

* supply current after recovery against a normal start
let vmid_late_supply_ua = $late_value
let normal_supply_ua = $normal_value
let vmid_late_supply_excess_pct = 100*(vmid_late_supply_ua - normal_supply_ua)/normal_supply_ua
print settle_vmid_late_us vmid_late_tissue_ua vmid_late_supply_ua normal_supply_ua vmid_late_supply_excess_pct
quit
.endc
.end
