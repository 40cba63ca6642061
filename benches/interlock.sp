interlock alone, with the bias bank on its ibias pin
.include ip/bias.spice
.include ip/interlock.spice

.param bias_on=1 pd_first=0 pd_time=1 pd_last=0 offset_first=0 offset_time=1 offset_last=0
.param excitation=0 frequency=1k
* The mismatch rows set quiet_only and run the two quiet cases alone.
.param quiet_only=0
.csparam supply={vdd}
.csparam quiet_only={quiet_only}

* supplies ramp together from zero in 10 us, the block's own supply through a sense source
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsense vdd vdd_block 0
vmidsrc vmidg 0 dc 0.9 pwl(0 0 10u 0.9)
rmid vmidg vmid 100
ibias vdd ibias dc {5u*bias_on} pwl(0 0 10u {5u*bias_on})

* vin is vmid plus an offset step plus the excitation, from 20 us
voffset offset 0 dc 0 pwl(0 {offset_first} {offset_time} {offset_first} {offset_time+1u} {offset_last})
vexcitation excitation 0 dc 0 sin(0 {excitation} {frequency} 20u) ac 1
bvin vin_source 0 v = v(vmidg) + v(offset) + v(excitation)
vin_sense vin_source vin 0

vpd pd 0 dc 0 pwl(0 0 10u {pd_first*vdd} {pd_time} {pd_first*vdd} {pd_time+10n} {pd_last*vdd})

xdut pd vin vmid ibias off vdd_block 0 interlock
xbias ibias ib1_1 ib2_1 ibk_1 ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 off vdd 0 bias
* every block's power-down input
coff off 0 150f

.control
let half = supply/2

if quiet_only = 0

* static window, vin's dc level swept about vmid
dc voffset -0.08 0.08 0.25m
meas dc trip_up_v when v(off)=half rise=1
meas dc trip_down_v when v(off)=half fall=1
let window_up_mv = trip_up_v*1e3
let window_down_mv = -trip_down_v*1e3
print window_up_mv window_down_mv

* vmid detector, vin following vmid down so that the window stays quiet
dc vmidsrc 0.9 0.4 -1m
meas dc vmid_trip when v(off)=half rise=1
print vmid_trip

* bias detector, as a share of the nominal 5 uA
dc ibias 5u 0 -10n
meas dc bias_trip when v(off)=half rise=1
let bias_trip_pct = bias_trip/5u*100
print bias_trip_pct

* vin's added capacitance at 10 kHz
ac lin 1 10k 10k
let vin_cap_ff = abs(imag(i(vin_sense)))/(2*pi*10k)*1e15
print vin_cap_ff

* start-up, off released after the ramp
tran 0.05u 60u 0 0.05u uic
meas tran release_time when v(off)=half fall=last
let release_us = (release_time - 10u)*1e6
print release_us

* wake from pd at 50 us, with the bias kept on through power-down
alterparam pd_first=1
alterparam pd_time=50u
reset
tran 0.02u 55u 0 0.02u uic
meas tran pd_supply avg i(vsense) from=40u to=50u
meas tran pd_level min v(off) from=10u to=50u
meas tran wake_time when v(off)=half fall=last
let pd_bias_on_na = pd_supply*1e9
let wake_ns = (wake_time - 50u)*1e9
let pd_held_share = pd_level/supply
print pd_bias_on_na wake_ns pd_held_share

end

* excitation at 1 kHz and zero offset
alterparam pd_first=0
alterparam excitation=0.1
alterparam frequency=1k
reset
tran 5u 20m 0 5u uic
let deviation = abs(v(xdut.vf) - v(vmid))
meas tran deviation_1k max deviation from=0.1m to=20m
meas tran off_1k max v(off) from=0.1m to=20m
meas tran operating_supply avg i(vsense) from=18m to=20m
let deviation_1k_mv = deviation_1k*1e3
let off_1k_share = off_1k/supply
let operating_ua = operating_supply*1e6
print deviation_1k_mv off_1k_share operating_ua

* excitation at 10 kHz and zero offset
alterparam frequency=10k
reset
tran 0.5u 10m 0 2u uic
let deviation = abs(v(xdut.vf) - v(vmid))
meas tran deviation_10k max deviation from=0.1m to=10m
meas tran off_10k max v(off) from=0.1m to=10m
let deviation_10k_mv = deviation_10k*1e3
let off_10k_share = off_10k/supply
print deviation_10k_mv off_10k_share

if quiet_only = 0

* vin's dc level steps 50 mV up at 1 ms, excitation at 1 kHz
alterparam frequency=1k
alterparam offset_time=1m
alterparam offset_last=0.05
reset
tran 5u 30m 0 5u uic
meas tran trip_up_time when v(off)=half rise=1 from=1m
let trip_up_ms = (trip_up_time - 1m)*1e3
print trip_up_ms

* 50 mV down
alterparam offset_last=-0.05
reset
tran 5u 30m 0 5u uic
meas tran trip_down_time when v(off)=half rise=1 from=1m
let trip_down_ms = (trip_down_time - 1m)*1e3
print trip_down_ms

* power-down with ibias off, long enough for floating nodes to drift
alterparam offset_last=0
alterparam excitation=0
alterparam bias_on=0
alterparam pd_first=1
alterparam pd_time=1
reset
tran 10u 10m 0 10u uic
meas tran off_supply avg i(vsense) from=8m to=10m
meas tran off_level min v(off) from=1m to=10m
let pd_bias_off_na = off_supply*1e9
let pd_off_share = off_level/supply
print pd_bias_off_na pd_off_share
end
quit
.endc
.end
