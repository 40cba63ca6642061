.subckt ota_neutralized inp inn out ib1 ib2 ibk pd vdd vss

* first-stage reference, 2 uA from the bank
XMB1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos reference for the folding sources, 1:1 from ib1
XMB2 pb ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos cascode gate, 2 uA, long device drops about 0.15 V more than the cascodes
XMB4 pc ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 pc pc vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nmos cascode gate, 2 uA from the pmos reference
XMB6 nc pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB7 nc nc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail cascode gate, about 0.5 uA
* The diode runs at about six times the current density of the tail cascode, so the
* tail sinks keep 0.10 to 0.13 V. Its small current makes a large return gain.
XMB8 g3 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 g3 g3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail sink, four units of ib1
XM5a s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5b s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5c s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5d s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail cascode, sixteen units
* It is wide on purpose. With the return gain above about 3.6 each micron of it lowers
* the neutralized tail capacitance, and its low current density sets the sinks' headroom.
XM3a tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3b tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3c tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3d tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3e tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3f tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3g tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3h tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3i tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3j tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3k tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3l tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3m tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3n tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3o tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3p tail g3 s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* neutralizer reference, ik from the ibk pin
* Its cascode is one unit of the tail cascode at the same current density, so the
* reference's drain sits at the tail sink's drain and the dc sink copies ik exactly.
XM7 kd ibk vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7c ibk g3 kd vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dc part of the return, four times ik
XM5ka s ibk vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5kb s ibk vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5kc s ibk vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5kd s ibk vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* auxiliary device, ac from the cascode gate and dc from the ibk reference
* 2 MOhm and 2 pF put the coupling corner near 40 kHz and settle gk within 25 us.
XCK g3 gk sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XRK0 ibk rk1 vss sky130_fd_pr__res_high_po W=0.35 L=215
XRK1 rk1 rk2 vss sky130_fd_pr__res_high_po W=0.35 L=215
XRK2 rk2 rk3 vss sky130_fd_pr__res_high_po W=0.35 L=215
XRK3 rk3 rk4 vss sky130_fd_pr__res_high_po W=0.35 L=215
XRK4 rk4 rk5 vss sky130_fd_pr__res_high_po W=0.35 L=215
XRK5 rk5 rk6 vss sky130_fd_pr__res_high_po W=0.35 L=215
XRK6 rk6 rk7 vss sky130_fd_pr__res_high_po W=0.35 L=215
XRK7 rk7 rk8 vss sky130_fd_pr__res_high_po W=0.35 L=215
XRK8 rk8 rk9 vss sky130_fd_pr__res_high_po W=0.35 L=215
XRK9 rk9 gk vss sky130_fd_pr__res_high_po W=0.35 L=215
XM4 m4d gk vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4c pk g3 m4d vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* return mirror of gain four into the tail sink's drain
* With both the auxiliary device and the cascode gate diode in weak inversion, the
* return factor K = 4 gm4/gm6 follows the ratio of their currents over the corners.
* W 2 L 2 units put the pole of pk near 6 MHz, where W 4 L 4 had it at 2.4 MHz, so the
* return keeps its phase up to the common-mode corners of a typical part near 1 MHz.
XP1 pk pk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2a s pk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2b s pk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2c s pk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2d s pk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, weak inversion, bulk at vss to keep well junction off the tail
* W 20 L 2 a side keeps the pair's own source-to-bulk capacitance near 100 fF, which the
* neutralizer can cancel. A larger pair lowers flicker noise but not the cmrr bandwidth.
XM1a f1 inn tail vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1b f1 inn tail vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2a f2 inp tail vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2b f2 inp tail vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folding sources, 6 uA each, long for flicker noise
XMP1a f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1b f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1c f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2a f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2b f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2c f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos cascodes
XMP3 o1 pc f1 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 o2 pc f2 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascoded nmos mirror, diode side on o1
* Its pole turns the tail's common-mode current into output current, and at W 4 L 4 that
* path set the CMRR corner of every well matched part near 10 kHz, with I_K on or off.
* W 2.5 L 2.5 moves the pole up about 2.5 times for 0.5 dB of dynamic range.
XMN3 o1 nc m1 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 o2 nc m2 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 m1 o1 vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN2 m2 o1 vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output stage reference
XMB9 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink gate ac from o2 through the mim capacitor
XCS o2 g2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* replica current from the pmos reference
* Two L=8 units in series, because narrow L=20 devices of the kit fail at ss.
XPR1 bias_source pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR2 bias_gate pb bias_source vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* replica diode on the mirror node
* It is wide, so the long stack below carries about 100 pA at the same gate voltage.
XMR4 bias_gate bias_gate ib2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* sink gate dc from its mirror, gate-biased pseudo-resistor
* On the first cut, with 1 uA of ib1, it was 250 to 650 MOhm, a corner of 0.3 to 0.7 kHz
* with XCS. Here ib1 and with it the replica current are doubled, which about halves it.
XMR1 ib2 bias_gate bias_middle1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 bias_middle1 bias_gate bias_middle2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3 bias_middle2 bias_gate g2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up tie of the sink gate to its mirror
* XCT lifts the tie's gate with vdd, and XMT2 then discharges it along a logarithm, so
* the tie's time constant with XCS grows as 0.6 to 1.4 times the time since the ramp.
* The sink gate follows ib2 while the loops settle, and after 0.7 ms the tie adds at
* most 0.4 kHz to the corner. Without it the stack pulls a high gate down at 100 pA.
XCT tie_gate vdd sky130_fd_pr__cap_mim_m3_1 W=13 L=13
XMT2 tie_gate tie_gate ib2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT1 ib2 tie_gate g2 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* overload tie
* A replica of the sink at 1/38 of its width outruns a copy of the pmos reference only
* above about five times the quiescent current. It then lifts rearm, which closes a
* second tie of the sink gate to its mirror and holds it for about 100 us after the
* overload has gone. Without it an overload that couples the sink gate high leaves the
* output stage at about 0.25 mA for milliseconds, because the stack pulls down at 100 pA.
XML1 overload g2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML2 overload pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3 rearm overload vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The hold capacitor returns to run, not to vss. Wake-up has no supply ramp to kick the
* start-up tie, and XMT2 drains that kick while ib2 is still off, so run's edge lifts rearm
* instead and holds the sink gate on its mirror while the amplifier settles.
XCR rearm run sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XML5 rearm rearm rearm_middle vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML6 rearm_middle rearm_middle vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML4 ib2 rearm g2 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* push-pull output, sink mirrors ib2 by 16
* Below the corner the sink gets no drive from o2, so the output stage's dc gain rests
* on the pmos alone, and 16 units keep every dc loop gain above 80 dB.
XMO2 out g2 vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
XMO1 out o2 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=5.8 pd=43.5 ps=43.5

* miller compensation with nulling resistor
* The capacitor and the first stage are both doubled, so about 14 kOhm keeps the zero
* below the output stage's pole, where the first cut's 28 kOhm had it.
XRZ out z vss sky130_fd_pr__res_high_po W=0.35 L=15
XCC z o2 sky130_fd_pr__cap_mim_m3_1 W=37 L=37

* power-down, run is its inverse
XPDP run pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDN run pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* references to their off rails
XSI1 ib1 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI2 ib2 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIK ibk pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPB pb run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first-stage output and sink gate off, so the output is left at high impedance
XSO2 o2 run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Long, so that its leakage at 70 C stays far below the stack's 100 pA.
XSG2 g2 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* overload detector's output high and its hold node low, else the hold stack draws current
XSOV overload run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRA rearm pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota_neutralized
