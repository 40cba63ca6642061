common-mode rejection of op1's amplifier at its own pins, neutralizer on and off
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/op1.spice

vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias ib1 ib2 ibk_bank ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 vdd 0 bias

* other amplifiers' inputs, diodes sized as the ota's own references
xib1_2 ib1_2 ib1_2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_2 ib2_2 ib2_2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1_3 ib1_3 ib1_3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_3 ib2_3 ib2_3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1_4 ib1_4 ib1_4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_4 ib2_4 ib2_4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chosen ik, the bank's own unit into a copy of the ota's reference
vchosen ibk_bank ibk_copy 0
xcopy ibk_copy ibk_copy 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ik into the ota's pin from a bench current, on and off in the control block
iik vdd ibk 0

* op1 in its own loop, every far end of the array on a 50 ohm source
vmidsrc vmidg 0 dc 0.9 ac 1
rmid vmidg vmid 50
vinsrc ing 0 dc 0.9 ac 1
rin ing in 50
rx vmidg x 50
rs4 vmidg s4 50
cout u 0 0.2p

vhi hi 0 {vdd}
rt5 hi t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xdut in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk vdd 0 pw op1
xwell pw vdd well_diode area=360 pj=84

.control
op
let ik_chosen = i(vchosen)
set chosen = "$&ik_chosen"

* u = Ad (vmid - s1) + Acm (vmid + s1)/2 from a common-mode and a differential run
* Reading s1 itself leaves the array's capacitance out of the amplifier's gains.
set ik_on = 1
alter iik dc=$chosen
while 1
  alter vmidsrc acmag=1
  ac dec 10 20 20meg
  set common = $curplot
  alter vmidsrc acmag=0
  ac dec 10 20 20meg
  let a1 = {$common}.v(vmid) - {$common}.v(xdut.s1)
  let b1 = ({$common}.v(vmid) + {$common}.v(xdut.s1))/2
  let a2 = v(vmid) - v(xdut.s1)
  let b2 = (v(vmid) + v(xdut.s1))/2
  let u1 = {$common}.v(u)
  let u2 = v(u)
  let determinant = a1*b2 - a2*b1
  let ad = (u1*b2 - u2*b1)/determinant
  let acm = (a1*u2 - a2*u1)/determinant
  let rejection = db(ad/acm)

  * 3-dB corner, log-interpolated below the first point 3 dB down
  let drop = rejection - rejection[0] + 3
  let below = drop lt 0
  let points = length(drop)
  let position = vector(points)
  let first = vecmin(position*below + points*(1 - below))
  if first = points
    echo "cmrr: rejection stays within 3 dB up to 20 MHz, ik on is $ik_on"
    quit 1
  end
  let lf = log10(real(frequency))
  let corner = 10^(lf[first-1] + (lf[first] - lf[first-1])*drop[first-1]/(drop[first-1] - drop[first]))
  if $ik_on = 1
    meas ac cmrr20k_db find rejection at=20k
    set on_corner = "$&corner"
    set on_rejection = "$&cmrr20k_db"
    set ik_on = 0
    alter iik dc=0
  else
    break
  end
end

let cmrr20k_db = $on_rejection
let bw_ik_on_hz = $on_corner
let bw_ik_off_hz = corner
let bw_ratio = bw_ik_on_hz/bw_ik_off_hz
meas ac cmrr20k_ik_off_db find rejection at=20k
print cmrr20k_db cmrr20k_ik_off_db bw_ratio bw_ik_on_hz bw_ik_off_hz
quit
.endc
.end
