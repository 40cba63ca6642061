common-mode rejection of op1's amplifier, neutralizer on and off
.include ip/ota_neutralized.spice
.include ip/bias.spice

vdd vdd 0 {vdd}
vmidsrc vmidg 0 0.9
rmid vmidg vmid 100

* bias bank fed from vdd, op1's outputs into the ota
ibias vdd ibias 5u
xbias ibias ib1 ib2 ibk_bank ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 vdd 0 bias

* other amplifiers' inputs, diodes sized as the ota's own references
xib1_2 ib1_2 ib1_2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_2 ib2_2 ib2_2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1_3 ib1_3 ib1_3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_3 ib2_3 ib2_3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1_4 ib1_4 ib1_4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_4 ib2_4 ib2_4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ik steered at the ota's pin
* The bank fixes ik at one 0.5 uA unit, so an ideal sink takes (1 - scale) of the
* bank's own current away from the pin. scale = 0 turns the neutralizer off.
vsense ibk_bank ibk 0
vscale scale 0 1
bsteer ibk 0 i = (1 - v(scale))*i(vsense)

* inputs at vmid through equal source resistors
vp drivep 0 dc 0.9 ac 0.5
vn driven 0 dc 0.9 ac 0.5 180
rp drivep inp 100
rn servo inn 100

* dc servo closes the loop below 1 nHz and leaves it open at every frequency swept
rservo out servo 1g
cservo servo driven 1

xdut inp inn out ib1 ib2 ibk vdd 0 ota_neutralized

* rf1 and r4b to their virtual grounds, wires, op3's gate and the array's poly
rload out vmid 25k
cload out 0 0.5p

.control
* differential drive is 1 V, common-mode drive 0.5 V
ac dec 10 20 20meg
set diffon = $curplot
let ad = mag(v(out))

alter vn acphase=0
ac dec 10 20 20meg
let rejection = db(0.5*{$diffon}.ad/mag(v(out)))
meas ac cmrr20k_db find rejection at=20k

* 3-dB corner, log-interpolated below the first point 3 dB down
let drop = rejection - rejection[0] + 3
let below = drop lt 0
let points = length(drop)
let position = vector(points)
let first = vecmin(position*below + points*(1 - below))
if first = points
  echo "cmrr: rejection stays within 3 dB up to 20 MHz with ik on"
  quit 1
end
let lf = log10(real(frequency))
let bw_on = 10^(lf[first-1] + (lf[first] - lf[first-1])*drop[first-1]/(drop[first-1] - drop[first]))
set cmon = $curplot

alter vscale dc=0
ac dec 10 20 20meg
set cmoff = $curplot
let acm = mag(v(out))

alter vn acphase=180
ac dec 10 20 20meg
let rejection = db(0.5*mag(v(out))/{$cmoff}.acm)
let drop = rejection - rejection[0] + 3
let below = drop lt 0
let points = length(drop)
let position = vector(points)
let first = vecmin(position*below + points*(1 - below))
if first = points
  echo "cmrr: rejection stays within 3 dB up to 20 MHz with ik off"
  quit 1
end
let lf = log10(real(frequency))
let bw_off = 10^(lf[first-1] + (lf[first] - lf[first-1])*drop[first-1]/(drop[first-1] - drop[first]))

let bw_ratio = {$cmon}.bw_on/bw_off
let bw_ik_on_hz = {$cmon}.bw_on
let bw_ik_off_hz = bw_off
print bw_ratio bw_ik_on_hz bw_ik_off_hz
quit
.endc
.end
