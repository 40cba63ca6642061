neutralizer of op1's amplifier, tail capacitance against ik
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/op1.spice

vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias ib1 ib2 ibk_bank ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 0 vdd 0 bias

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

* ik into the ota's pin from a bench current, swept in the control block
iik vdd ibk 0

* Both inputs follow the tail, so the pair's gate capacitance carries no current and the
* probe sees the tail capacitance that the common mode sees. The servo on s1 holds u at
* 0.9 V below a nanohertz and leaves the loop open at every frequency swept.
vcm cm 0 0.9
rtail xdut.xamp.tail tail_low 1g
ctail tail_low 0 1
evmid vmid cm xdut.xamp.tail tail_low 1
rservo u u_low 1g
cservo u_low 0 1
es1 xdut.s1 vmid u_low cm 1

vhi hi 0 {vdd}
rt5 hi t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xdut cm u cm cm vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk 0 vdd 0 pw op1
xwell pw vdd well_diode area=360 pj=84

* The switch p-well follows vmid through its tie, and in the drawn cell it couples to the ibk
* line. vmid is a quiet reference in use and moves here only to carry the probe's common mode,
* so the p-well is held at AC ground as it is in use.
cpw pw 0 1

* probes into the tail and into the tail cascode's gate
iprobe 0 xdut.xamp.tail dc 0 ac 1
igate 0 xdut.xamp.g3 dc 0 ac 0

.control
* Each ac run opens a plot of its own, so the search state is held in variables.
op
let ik_chosen = i(vchosen)
set chosen = "$&ik_chosen"
print ik_chosen

* ik off, capacitance and the cascode gate's share of the tail current
alter iik dc=0
ac lin 1 500k 500k
let tail_cap_ik_off_ff = imag(1/v(xdut.xamp.tail))/(2*pi*500k)*1e15
let gate_ratio = mag(v(xdut.xamp.g3)/v(xdut.xamp.tail))
set off_cap = "$&tail_cap_ik_off_ff"
set gate_share = "$&gate_ratio"
alter iprobe acmag=0
alter igate acmag=1
ac lin 1 500k 500k
let gate_impedance = mag(v(xdut.xamp.g3))
let cgd3_ff = $gate_share/(2*pi*500k*gate_impedance)*1e15
set cgd3 = "$&cgd3_ff"
alter igate acmag=0
alter iprobe acmag=1

* ik at the chosen value
alter iik dc=$chosen
ac lin 1 500k 500k
let tail_cap_ik_on_ff = imag(1/v(xdut.xamp.tail))/(2*pi*500k)*1e15
set on_cap = "$&tail_cap_ik_on_ff"
let tail_cap_ik_off_ff = $off_cap
let cgd3_ff = $cgd3
let tail_cap_ratio = tail_cap_ik_off_ff/tail_cap_ik_on_ff
let return_factor = (tail_cap_ik_off_ff - tail_cap_ik_on_ff)/cgd3_ff
print tail_cap_ik_off_ff tail_cap_ik_on_ff cgd3_ff tail_cap_ratio return_factor

if $off_cap lt 0
  echo "neutral: the tail capacitance is negative with ik off"
  quit 1
end

* ik rises by a tenth of the chosen value each step up to four times it
* A chosen ik already past the latch is bracketed between zero and itself instead.
set low = 1
set low_cap = $on_cap
set high = 0
set high_cap = 0
set scale = 1.1
if $on_cap lt 0
  set low = 0
  set low_cap = $off_cap
  set high = 1
  set high_cap = $on_cap
  set scale = 5
end
while $scale le 4
  let current = $scale*$chosen
  alter iik dc=$&current
  ac lin 1 500k 500k
  let capacitance = imag(1/v(xdut.xamp.tail))/(2*pi*500k)*1e15
  if capacitance lt 0
    set high = $scale
    set high_cap = "$&capacitance"
    break
  end
  set low = $scale
  set low_cap = "$&capacitance"
  let next = $scale + 0.1
  set scale = "$&next"
end

* bisect the last step, then interpolate across it
if $high gt 0
  set iteration = 0
  while $iteration lt 5
    let middle = ($low + $high)/2
    set scale = "$&middle"
    let current = $scale*$chosen
    alter iik dc=$&current
    ac lin 1 500k 500k
    let capacitance = imag(1/v(xdut.xamp.tail))/(2*pi*500k)*1e15
    if capacitance lt 0
      set high = $scale
      set high_cap = "$&capacitance"
    else
      set low = $scale
      set low_cap = "$&capacitance"
    end
    let next = $iteration + 1
    set iteration = "$&next"
  end
  let latch_ratio = $low + ($high - $low)*$low_cap/($low_cap - $high_cap)
  print latch_ratio
else
  echo "neutral: the tail capacitance stays positive up to four times the chosen ik, no latch found"
  quit 1
end
quit
.endc
.end
