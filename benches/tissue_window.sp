dc tissue current with vin's dc level off vmid, which the interlock's window catches
.include ip/ota.spice
.include ip/ota_summer.spice
.include ip/ota_neutralized.spice
.include ip/bias.spice
.include ip/ratio_array.spice
.include ip/interlock.spice
.include ip/op1.spice
.include ip/mamdera.spice

* Each case starts from power-up, so the macro runs until the window acts, 2.5 to 10.5 ms
* over the interlock bench's corners and seeds. The dc current is the mean over the last
* millisecond of 15, ten periods of the excitation.

vdd vdd 0 pwl(0 0 10u {vdd})
vhi hi 0 pwl(0 0 10u {vdd})
vmidsrc vmidg 0 pwl(0 0 10u 0.9)
rmid vmidg vmid 100
vexc vexc vmidg sin(0 0.1 10k)

* case vmid high, held at 0.8 V above the vmid detector's trip with vin at 0.9 V
vwrong vwrong 0 pwl(0 0 10u 0.9)
rgenw vwrong vinw 50
vmidc vmidcg 0 pwl(0 0 10u 0.8)
rmidc vmidcg vmidc 100
ibiasc vdd ibiasc pwl(0 0 10u 5u)

* cases offset, vin's dc 50 mV above and below vmid with the excitation running
voffsetu vinug vexc 0.05
rgenu vinug vinu 50
ibiasu vdd ibiasu pwl(0 0 10u 5u)
voffsetd vindg vexc -0.05
rgend vindg vind 50
ibiasd vdd ibiasd pwl(0 0 10u 5u)

* trim at code 32, pins through 1 kohm
rt5 hi t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xc vdd 0 vinw vmidc ibiasc elac elbc outc t0 t1 t2 t3 t4 t5 0 mamdera
xu vdd 0 vinu vmid ibiasu elau elbu outu t0 t1 t2 t3 t4 t5 0 mamdera
xd vdd 0 vind vmid ibiasd elad elbd outd t0 t1 t2 t3 t4 t5 0 mamdera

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
xtc elac elbc outc tissue
xtu elau elbu outu tissue
xtd elad elbd outd tissue

.control
tran 1u 15m 0 5u uic

* mean over the last millisecond in each case
meas tran dc_c integ i(v.xtc.vsense) from=14m to=15m
meas tran dc_u integ i(v.xtu.vsense) from=14m to=15m
meas tran dc_d integ i(v.xtd.vsense) from=14m to=15m
let dc_vmid_high_ua = abs(dc_c)/1m*1e6
let dc_vin_offset_ua = (abs(dc_u) + (abs(dc_d) - abs(dc_u))*(abs(dc_d) gt abs(dc_u)))/1m*1e6

* how long each case ran before the interlock held it off
meas tran held_c when v(xc.off)=0.8 rise=1 from=0.1m
meas tran held_u when v(xu.off)=0.8 rise=1 from=0.1m
meas tran held_d when v(xd.off)=0.8 rise=1 from=0.1m
let held = held_c + (held_u - held_c)*(held_u gt held_c)
let window_trip_ms = (held + (held_d - held)*(held_d gt held))*1e3
print dc_vmid_high_ua dc_vin_offset_ua window_trip_ms
quit
.endc
.end
