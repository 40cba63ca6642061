.subckt ota inp inn out ib1 ib2 pd vdd vss

* first-stage reference
XMB1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos reference for the folding sources, 1:1 from ib1
XMB2 pb ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos cascode gate, long device drops about 0.15 V more than the cascodes
XMB4 pc ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 pc pc vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nmos cascode gate, fed from the pmos reference
XMB6 nc pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Two long units in series lift the mirror's drains clear of its larger saturation voltage.
XMB7a nc nc nc_middle vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB7b nc_middle nc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail cascode gate, its diode sits one sink drop above the tail cascode's own vgs
XMB8 g3 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 g3 g3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail sink, 8 uA from eight reference units
XM5a s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5b s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5c s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5d s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5e s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5f s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5g s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5h s ib1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail cascode, two units at the first cut's current density
XM3a tail g3 s vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3b tail g3 s vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair, weak inversion, large gate area for flicker noise
* The bulk is at vss, so the pair's cgs carries common-mode current, which costs
* CMRR bandwidth that only OP1's rows judge.
XM1a f1 inn tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1b f1 inn tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1c f1 inn tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1d f1 inn tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2a f2 inp tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2b f2 inp tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2c f2 inp tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2d f2 inp tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sources, 6 uA each side, long for a low gm
XMP1a f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1b f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1c f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1d f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1e f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1f f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2a f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2b f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2c f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2d f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2e f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2f f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos cascodes, two units at the first cut's current density
XMP3a o1 pc f1 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3b o1 pc f1 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4a o2 pc f2 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4b o2 pc f2 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascoded nmos mirror, diode side on o1
* Long and at a low gm/id for flicker noise, short enough that its pole stays
* above the followers' crossover with the electrodes lifted.
XMN3a o1 nc m1 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3b o1 nc m1 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4a o2 nc m2 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4b o2 nc m2 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 m1 o1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 m2 o1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage reference
XMB9 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink gate ac from o2 through the mim capacitor
XCS o2 g2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* replica current, 50 to 60 nA from the pmos reference
* Two L=8 units in series, because narrow L=20 devices of the kit fail at ss.
XPR1 bias_source pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR2 bias_gate pb bias_source vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* replica diode on the mirror node
* It is wide, so the long stack below carries about 100 pA at the same gate voltage.
XMR4 bias_gate bias_gate ib2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* sink gate dc from its mirror, gate-biased pseudo-resistor of 250 to 650 MOhm
* With XCS and the sink's gate this puts the corner at 0.3 to 0.7 kHz.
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
* A replica of the sink at 1/38 of its width outruns four copies of the pmos reference
* only above about ten times the quiescent current. It then lifts rearm, which closes a
* second tie of the sink gate to its mirror and holds it for about 100 us after the
* overload has gone. Without it an overload that couples the sink gate high leaves the
* output stage at about 0.25 mA for milliseconds, because the stack pulls down at 100 pA.
XML1 overload g2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML2a overload pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2b overload pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Two copies tripped at 150 mV peak excitation at ff_cold, on the tissue current alone.
XML2c overload pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2d overload pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* miller compensation, capacitor doubled and nulling resistor halved with the first stage
* About 14 kOhm puts the zero below the output stage's pole, which a follower with
* a 10 pF electrode needs.
XRZa out z vss sky130_fd_pr__res_high_po W=0.35 L=30
XRZb out z vss sky130_fd_pr__res_high_po W=0.35 L=30
XCCa z o2 sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCCb z o2 sky130_fd_pr__cap_mim_m3_1 W=26 L=26

* power-down, run is its inverse
XPDP run pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPDN run pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* references to their off rails
XSI1 ib1 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI2 ib2 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPB pb run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first-stage output and sink gate off, so the output is left at high impedance
XSO2 o2 run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Long, so that its leakage at 70 C stays far below the stack's 100 pA.
XSG2 g2 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* overload detector's output high and its hold node low, else the hold stack draws current
XSOV overload run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRA rearm pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota
