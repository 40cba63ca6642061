toy loop with a resonant shelf for the loop bench's measurement
* the one-pole amplifier of loop_toy.sp with a band-pass path of gain 30 at 1 MHz and
* a Q of 5 beside it, so that the loop gain falls through 0 dB near 10 kHz, rises
* above it near 0.76 MHz and falls through it again near 1.32 MHz; two poles at
* 50 MHz take the phase through -180 degrees
.subckt amplifier inp inn out
einput first 0 inp inn 1
rpole first second 1k
cpole second 0 1.5915494u
eresonance drive 0 inp inn 1
lresonance drive tank 795.77472u
cresonance tank band 31.830989p
rresonance band 0 1k
bsum third 0 v = 1000*v(second) + 30*v(band)
rfar1 third fourth 1k
cfar1 fourth 0 3.1830989p
ebuffer fifth 0 fourth 0 1
rfar2 fifth sixth 1k
cfar2 sixth 0 3.1830989p
eoutput seventh 0 sixth 0 1
routput seventh out 1m
.ends amplifier

xamp 0 inn out amplifier
rfeedback out inn 9k
rground inn 0 1k
