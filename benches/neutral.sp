neutralizer margin, ik swept until the tail node turns negative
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

* ik scaled at the ota's pin
* The bank fixes ik at one 0.5 uA unit, so an ideal source adds (scale - 1) times the
* bank's own current at the pin. The ratio is then scale itself, in every seed.
vsense ibk_bank ibk 0
vscale scale 0 1
bsteer ibk 0 i = (1 - v(scale))*i(vsense)

* same fixture as the cmrr bench, inputs held at vmid
vp drivep 0 0.9
vn driven 0 0.9
rp drivep inp 100
rn servo inn 100
rservo out servo 1g
cservo servo driven 1

xdut inp inn out ib1 ib2 ibk vdd 0 ota_neutralized
rload out vmid 25k
cload out 0 0.5p

* A 1 A ac current into the tail node makes 1/v(tail) its admittance, and the node's
* capacitance is Im(Y)/omega at 1 MHz, with the pair's gates held at ac ground.
iprobe 0 xdut.tail dc 0 ac 1

.control
* Each ac run opens a plot of its own, so the search state is held in variables.
alter vscale dc=0
ac lin 1 1meg 1meg
let tail_cap_ik_off_ff = imag(1/v(xdut.tail))/(2*pi*1meg)*1e15
print tail_cap_ik_off_ff
set low = 0
set low_cap = "$&tail_cap_ik_off_ff"
set high = 0
set high_cap = 0

* ik rises by a quarter each step from the chosen value to 20 times it
* The bound stands as latch_ratio, with latch_found = 0, when the node stays positive.
set bound = 20
set scale = 1
if $low_cap lt 0
  set scale = 0
end
while $scale gt 0
  alter vscale dc=$scale
  ac lin 1 1meg 1meg
  let capacitance = imag(1/v(xdut.tail))/(2*pi*1meg)*1e15
  if $scale eq 1
    let tail_cap_ik_chosen_ff = capacitance
    print tail_cap_ik_chosen_ff
  end
  if capacitance lt 0
    set high = $scale
    set high_cap = "$&capacitance"
    break
  end
  set low = $scale
  set low_cap = "$&capacitance"
  if $scale ge $bound
    break
  end
  let next = $scale*1.25
  if next gt $bound
    let next = $bound
  end
  set scale = "$&next"
end

* bisect the last step, then interpolate across it
if $high gt 0
  set iteration = 0
  while $iteration lt 6
    let middle = ($low + $high)/2
    set scale = "$&middle"
    alter vscale dc=$scale
    ac lin 1 1meg 1meg
    let capacitance = imag(1/v(xdut.tail))/(2*pi*1meg)*1e15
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
  let latch_found = 1
else
  if $low_cap lt 0
    echo "neutral: the tail node is negative with ik off"
    let latch_ratio = 0
    let latch_found = 1
  else
    echo "neutral: the tail node stays positive up to 20 times the chosen ik"
    let latch_ratio = $bound
    let latch_found = 0
  end
end
print latch_ratio latch_found
quit
.endc
.end
