vin window of the interlock alone, its ibias pin on a plain diode
.csparam supply={vdd}
vdd vdd 0 {vdd}

* the nominal 5 uA on a diode of the bank's input units' size, 10 of W 2 L 4
ibias vdd ibias 5u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1

* vmid through 100 ohm, vin from vmid plus the swept offset
vmidsrc vmidg 0 0.9
rmid vmidg vmid 100
voffset vin vmidg 0

xdut 0 vin vmid ibias off vdd 0 interlock
coff off 0 150f

.control
let half = supply/2
dc voffset -0.08 0.08 0.25m
meas dc trip_up_v when v(off)=half rise=1
meas dc trip_down_v when v(off)=half fall=1
let window_up_mv = trip_up_v*1e3
let window_down_mv = -trip_down_v*1e3
print window_up_mv window_down_mv
quit
.endc
.end
