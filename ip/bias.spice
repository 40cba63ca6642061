.subckt bias ibias ib1_1 ib2_1 ibk_1 ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 pd vdd vss

* input diode, ten 0.5 uA units, long for matching
* The cascodes hold every lower unit near 0.2 V drain, so the reference sink copies exactly
* although its own drain sits anywhere from 0.4 to 0.8 V.
XMI0 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI6 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI7 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI8 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI9 input_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input cascodes, short for a low vgs
XKI0 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKI1 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKI2 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKI3 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKI4 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKI5 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKI6 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKI7 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKI8 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKI9 ibias ncascode input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* start-up path around the input cascodes
* It carries the input current until the nmos cascode gate comes up, which keeps the pin
* below about 0.75 V during the supply ramp. In operation its vgs is about 0.2 V below
* that of the cascodes.
XBI ibias ibias input_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos reference sink, 1 uA from two units
XMS0 sink_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 sink_drain ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKS0 pmirror ncascode sink_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKS1 pmirror ncascode sink_drain vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos cascode gate, 0.5 uA from one unit
* The weak diode sits about 0.3 V beyond the cascodes' own vsg, which sets the source-drain
* voltage of the mirror units.
XMC pcascode ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nmos cascode gate, 0.5 uA copied from the pmos cascode branch
* It is fed from a sink on the input pin and not from the pmos mirror, so the bank has
* no zero-current state.
XPN ncascode pcascode vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak diode, about 0.2 V above the cascodes' vgs
XMN ncascode ncascode vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos reference, 1 uA in two units
* The cascode drain closes the mirror gate (wide swing), so the mirror units see about 0.3 V.
XPR0 reference_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR1 reference_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKR0 pmirror pcascode reference_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKR1 pmirror pcascode reference_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs in 0.5 uA units, long mirror units for matching
* The L=1 cascodes still have about 0.45 V across them with a pin at 0.85 V and vdd at 1.62 V.

* op1 currents, 2 uA ib1 for its doubled first stage, and the neutralizer's ibk
XMib1_1a ib1_1_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib1_1b ib1_1_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib1_1c ib1_1_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib1_1d ib1_1_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_1a ib1_1 pcascode ib1_1_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_1b ib1_1 pcascode ib1_1_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_1c ib1_1 pcascode ib1_1_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_1d ib1_1 pcascode ib1_1_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib2_1a ib2_1_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib2_1b ib2_1_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib2_1a ib2_1 pcascode ib2_1_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib2_1b ib2_1 pcascode ib2_1_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMibk_1a ibk_1_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKibk_1a ibk_1 pcascode ibk_1_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* op2 currents
XMib1_2a ib1_2_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib1_2b ib1_2_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_2a ib1_2 pcascode ib1_2_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_2b ib1_2 pcascode ib1_2_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib2_2a ib2_2_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib2_2b ib2_2_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib2_2a ib2_2 pcascode ib2_2_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib2_2b ib2_2 pcascode ib2_2_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* op3 currents
XMib1_3a ib1_3_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib1_3b ib1_3_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_3a ib1_3 pcascode ib1_3_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_3b ib1_3 pcascode ib1_3_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib2_3a ib2_3_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib2_3b ib2_3_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib2_3a ib2_3 pcascode ib2_3_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib2_3b ib2_3 pcascode ib2_3_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* op4 currents
XMib1_4a ib1_4_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib1_4b ib1_4_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_4a ib1_4 pcascode ib1_4_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib1_4b ib1_4 pcascode ib1_4_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib2_4a ib2_4_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib2_4b ib2_4_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib2_4a ib2_4 pcascode ib2_4_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKib2_4b ib2_4 pcascode ib2_4_drain vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down, the pmos gate line to vdd turns every output and the reference off
* The nmos side is left as it is, so that a bias current kept on in power-down still
* flows through the input diode and the pin holds its operating voltage.
XPDP run pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDN run pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPM pmirror run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
