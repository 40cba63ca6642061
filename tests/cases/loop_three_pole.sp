toy loop with three equal poles for the loop bench's gain margin
* a gain of 20 with three poles at 1 MHz and a feedback factor of 0.1: the loop gain
* is 2 at dc, crosses 0 dB at 0.766 MHz and reaches -180 degrees at 1.732 MHz, where
* it is 0.25 (a gain margin of 12.04 dB)
.subckt amplifier inp inn out
einput first 0 inp inn 1
rpole1 first second 1k
cpole1 second 0 159.15494p
ebuffer1 third 0 second 0 1
rpole2 third fourth 1k
cpole2 fourth 0 159.15494p
ebuffer2 fifth 0 fourth 0 1
rpole3 fifth sixth 1k
cpole3 sixth 0 159.15494p
eoutput seventh 0 sixth 0 {gain}
routput seventh out 1m
.ends amplifier

.param gain = 20
xamp 0 inn out amplifier
rfeedback out inn 9k
rground inn 0 1k
