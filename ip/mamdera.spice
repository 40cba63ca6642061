* Benches include the leaf cells ota, ota_summer, ota_neutralized, bias, ratio_array and
* interlock and then ip/op1.spice before this file.
.subckt mamdera vdd vss vin vmid ibias ela elb vout t0 t1 t2 t3 t4 t5 pd

* power-down from the pin, held while vmid, the bias or vin's level is wrong
xinterlock pd vin vmid ibias off vdd vss interlock

xbias ibias ib1_1 ib2_1 ibk_1 ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 off vdd vss bias

* inverter, u = -vin
xop1 vin u x s4 vmid t0 t1 t2 t3 t4 t5 ib1_1 ib2_1 ibk_1 off vdd vss pw op1
* the trim switches' p-well (30 by 12 um) to its deep n-well at vdd
xwell pw vdd well_diode area=360 pj=84

* electrode a held at vin, tissue current through rf2
xop2 vin ela x ib1_2 ib2_2 off vdd vss ota
* 5.73 kOhm, 17 squares of 1.41 um high-resistance poly
xrf2 x ela vss sky130_fd_pr__res_high_po W=1.41 L=23.67
* 10 pF, pole at 2.8 MHz keeps the loop clear of the electrode capacitance
xcf2 x ela sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6

* electrode b held at u
xop3 u elb y ib1_3 ib2_3 off vdd vss ota
xrf3 y elb vss sky130_fd_pr__res_high_po W=1.41 L=23.67
xcf3 y elb sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6

* summer, gain 1.5, doubled first-stage current for its noise gain of four
xop4 vmid s4 vout ib1_4 ib2_4 off vdd vss ota_summer
* 75 kOhm, 230 squares of 1.41 um poly
xr4f vout s4 vss sky130_fd_pr__res_high_po W=1.41 L=324.5
* 53 pF, a pole at 40 kHz that takes the band of the output noise down to the signal's
xc4f vout s4 sky130_fd_pr__cap_mim_m3_1 W=163 L=163

* estimated wire loads on the nets between blocks
cwx x vss 40f
cwu u vss 40f
cwy y vss 20f
cws4 s4 vss 20f
cwela ela vss 30f
cwelb elb vss 30f
cwvin vin vss 30f
cwvout vout vss 20f
cwvmid vmid vss 40f
cwoff off vss 50f

.ends mamdera
