open-loop gain of one ota at the low end of its input common mode
.include ip/ota.spice
.include ip/bias.spice

vdd vdd 0 {vdd}
vmidsrc vmidg 0 0.9
rmid vmidg vmid 100

* bias bank fed from vdd, op2's outputs into the ota
ibias vdd ibias 5u
xbias ibias ib1_1 ib2_1 ibk_1 ib1 ib2 ib1_3 ib2_3 ib1_4 ib2_4 0 vdd 0 bias

* other amplifiers' inputs, diodes sized as the ota's own references
xib1_1 ib1_1 ib1_1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_1 ib2_1 ib2_1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibk_1 ibk_1 ibk_1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib1_3 ib1_3 ib1_3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_3 ib2_3 ib2_3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1_4 ib1_4 ib1_4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2_4 ib2_4 ib2_4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* open loop with a dc servo, inputs at the common mode under test, 50 ohm sources
vcm common 0 0.8
vp drivep common dc 0 ac 0.5
vn driven common dc 0 ac 0.5 180
rp drivep inp 50
rn servo inn 50
rservo out servo 1g
cservo servo driven 1

* op2's load, rf2 into the electrode's virtual ground and its pad
* The load returns to the common mode, since the output sits there and the ac-coupled
* sink carries no dc load current.
rload out common 5.73k
cload out 0 10p

xdut inp inn out ib1 ib2 0 vdd 0 ota

.control
* lowest common mode of op2 and op3, then the middle of their range
ac lin 1 10 10
let gain_800_db = db(mag(v(out)))
set low = $curplot
alter vcm dc=0.9
ac lin 1 10 10
let gain_900_db = db(mag(v(out)))
let gain_800_db = {$low}.gain_800_db
let gain_drop_db = gain_900_db - gain_800_db
print gain_800_db gain_900_db gain_drop_db
quit
.endc
.end
