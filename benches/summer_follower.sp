unity follower of the drawn ota_summer at 10 kHz, loaded by the summer's feedback network
vdd vdd 0 {vdd}

* bias currents as the bank gives OP4, 1 uA each, sunk by the cell from vdd
iib1 vdd ib1 1u
iib2 vdd ib2 1u

* input at vmid, output fed back onto inn, pd low
vinsrc in 0 dc 0.9 ac 1
xdut in out out ib1 ib2 0 vdd 0 ota_summer
* R4f and C4f as in ip/mamdera.spice, returned to vmid where the summing node sits
vmidsrc vmid 0 dc 0.9
rf out vmid 75k
cf out vmid 53p

.control
op
print v(out)
ac lin 1 10k 10k
let gain = mag(v(out)/v(in))
let phase_deg = 180/pi*ph(v(out)/v(in))
print gain phase_deg
quit
.endc
.end
