inverting gain of the extracted op1 at 10 kHz, trim code 32
vdd vdd 0 {vdd}

* bias currents from the bench, each sunk by the cell from vdd
iib1 vdd ib1 2u
iib2 vdd ib2 1u
iibk vdd ibk 0.5u

* vmid through 100 ohm, the input and the far ends of r4a and r4b on 50 ohm
vmidsrc vmidg 0 dc 0.9
rmid vmidg vmid 100
vinsrc ing 0 dc 0.9 ac 1
rin ing in 50
rx vmidg x 50
rs4 vmidg s4 50

* code 32
vhi hi 0 {vdd}
rt5 hi t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xdut in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk 0 vdd 0 pw op1
xwell pw vdd well_diode area=360 pj=84
cu u 0 5p

.control
* The tail is named as in the schematic; signoff renames it for the extracted netlist.
op
let tail_v = v(xdut.xamp.tail)
print tail_v
ac lin 1 10k 10k
let ratio = (v(u) - v(vmid))/(v(in) - v(vmid))
let gain = mag(ratio)
let phase_deg = 180/pi*ph(ratio)
print gain phase_deg
quit
.endc
.end
