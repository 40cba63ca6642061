dc tissue current in power-down and with vmid or the bias missing
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

* The dc current is the mean over the last millisecond, ten periods of the excitation.

vdd vdd 0 pwl(0 0 10u {vdd})
vhi hi 0 pwl(0 0 10u {vdd})
vmidsrc vmidg 0 pwl(0 0 10u 0.9)
rmid vmidg vmid 100
vexc vexc vmidg sin(0 0.1 10k)

* case asleep, pd high throughout with the excitation running
ibiasp vdd ibiasp pwl(0 0 10u 5u)
rgenp vexc vinp 50
vpdp pdp 0 pwl(0 0 10u {vdd})

* cases with vin at 0.9 V and vmid absent or at 0.6 V
vwrong vwrong 0 pwl(0 0 10u 0.9)
rgenw vwrong vinw 50
ibiasa vdd ibiasa pwl(0 0 10u 5u)
vmida vmida 0 0
ibiasb vdd ibiasb pwl(0 0 10u 5u)
vmidb vmidbg 0 pwl(0 0 10u 0.6)
rmidb vmidbg vmidb 100

* case bias late, ibias 50 us after vdd with vin at vmid
ibiasl vdd ibiasl pwl(0 0 50u 0 60u 5u)
rgenl vmidg vinl 50

* trim at code 32, pins through 1 kohm
rt5 hi t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xp vdd 0 vinp vmid ibiasp elap elbp outp t0 t1 t2 t3 t4 t5 pdp mamdera
xa vdd 0 vinw vmida ibiasa elaa elba outa t0 t1 t2 t3 t4 t5 0 mamdera
xb vdd 0 vinw vmidb ibiasb elab elbb outb t0 t1 t2 t3 t4 t5 0 mamdera
xl vdd 0 vinl vmid ibiasl elal elbl outl t0 t1 t2 t3 t4 t5 0 mamdera

* electrodes, tissue at 3500 pF sensed by a zero source, and output loads
.subckt tissue ela elb out
cela ela 0 10p
celb elb 0 10p
vsense ela top 0
r1 top middle 2k
re middle elb 8k
cm middle elb 3500p
cout out 0 5p
.ends tissue
xtp elap elbp outp tissue
xta elaa elba outa tissue
xtb elab elbb outb tissue
xtl elal elbl outl tissue

.control
tran 1u 6m 0 5u uic

* mean over the last millisecond in each case
meas tran dc_p integ i(v.xtp.vsense) from=5m to=6m
meas tran dc_a integ i(v.xta.vsense) from=5m to=6m
meas tran dc_b integ i(v.xtb.vsense) from=5m to=6m
let dc_asleep_ua = abs(dc_p)/1m*1e6
let dc_vmid_absent_ua = abs(dc_a)/1m*1e6
let dc_vmid_low_ua = abs(dc_b)/1m*1e6

* largest current while the bias is missing
let missing = (time ge 10u)*(time le 50u)
let dc_bias_late_ua = vecmax(abs(i(v.xtl.vsense))*missing)*1e6
print dc_asleep_ua dc_vmid_absent_ua dc_vmid_low_ua dc_bias_late_ua
quit
.endc
.end
