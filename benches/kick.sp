transient kick into the tail of op1's amplifier at the chosen ik
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/op1.spice

* supplies and bias ramp together, op1 in its own loop at vmid
vdd vdd 0 pwl(0 0 10u {vdd})
vmidsrc vmidg 0 pwl(0 0 10u 0.9)
rmid vmidg vmid 100
rin vmidg in 50
rx vmidg x 50
rs4 vmidg s4 50
ibias vdd ibias pwl(0 0 10u 5u)
xbias ibias ib1 ib2 ibk ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 0 vdd 0 bias

* other amplifiers' inputs, diodes sized as the ota's own references
xib1_2 ib1_2 ib1_2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_2 ib2_2 ib2_2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1_3 ib1_3 ib1_3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_3 ib2_3 ib2_3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1_4 ib1_4 ib1_4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_4 ib2_4 ib2_4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

vhi hi 0 pwl(0 0 10u {vdd})
rt5 hi t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xdut in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk 0 vdd 0 pw op1
xwell pw vdd well_diode area=360 pj=84
cu u 0 0.2p

* 1 pC into the tail, well after the neutralizer's gate has settled
ikick 0 xdut.xamp.tail pwl(0 0 80u 0 80.01u 5u 80.2u 5u 80.21u 0)

.control
tran 20n 120u 0 20n uic
let tail = v(xdut.xamp.tail)
meas tran before find tail at=79u
meas tran kick_peak find tail at=80.2u
meas tran after find tail at=110u
let kick_peak_mv = (kick_peak - before)*1e3
let kick_residual_pct = 100*abs(after - before)/abs(kick_peak - before)
print kick_peak_mv kick_residual_pct
quit
.endc
.end
