.subckt interlock pd vin vmid ibias off vdd vss

* bias detector, high while the bias current is missing
* Two bank units copy 1 uA against a long pmos stack held on by its gates at vss, about
* 0.2 uA, so it trips near a quarter of nominal. The stack's current follows vdd and the
* process, and the trip moves from about 12 to 34 % over the corners. With ibias off the
* node rests at vdd and draws nothing.
XDN0 bias_low ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1 bias_low ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP0 bias_low vss detect_1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1 detect_1 vss detect_2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 detect_2 vss detect_3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3 detect_3 vss detect_4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP4 detect_4 vss detect_5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP5 detect_5 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIP bias_ok bias_low vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBIN bias_ok bias_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos reference, about 28 nA from a stack of two narrow copies
XSB0 source_1 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1 pbias ibias source_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter tail reference, 1/8 of the pmos reference and 1/8 again
* Identical narrow units in stacks and in parallel keep the ratios in weak inversion.
XPS0 slow_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS1 slow_2 pbias slow_1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS2 slow_3 pbias slow_2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS3 nslow pbias slow_3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS0 nslow nslow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS1 nslow nslow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vmid detector, high while vmid is below about 0.75 V
* The sense stack acts as one W 0.42 L 64 device, so it outruns the 28 nA reference
* only about 0.2 V above threshold.
XVR0 vmid_low pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVR1 vmid_low pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVS0 vmid_low vmid sense_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVS1 sense_1 vmid sense_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVS2 sense_2 vmid sense_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVS3 sense_3 vmid sense_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVS4 sense_4 vmid sense_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVS5 sense_5 vmid sense_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVS6 sense_6 vmid sense_7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVS7 sense_7 vmid sense_8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* path opened and node pulled high while the bias is missing
XVE sense_8 bias_ok vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVF vmid_low bias_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVIP vmid_ok vmid_low vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVIN vmid_ok vmid_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter, vin's dc level on a capacitor to vmid
* A weak-inversion pair at about 0.5 nA is odd-symmetric, so the excitation's half-cycles
* cancel on the capacitor. The capacitor starts the level at vmid at power-up. One W 2 L 4
* gate adds about 17 fF to vin.
XI1 filter_mirror vin filter_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2 vf vf filter_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP1 filter_mirror filter_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP2 vf filter_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, 1/8 of the tail reference
XIT0 filter_tail nslow tail_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1 tail_1 nslow tail_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2 tail_2 nslow tail_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3 tail_3 nslow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor in its own well at vmid, about 3.3 fF/um2 at zero bias, with mim over it
* The nfet gates on vf hold about 150 fF to vss, which leaves vf behind vmid at power-up
* by that share of 0.9 V, so the capacitor is about 15 pF.
XC0 vmid vf vmid vmid sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC1 vmid vf vmid vmid sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC2 vmid vf vmid vmid sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC3 vmid vf vmid vmid sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC4 vmid vf vmid vmid sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC5 vmid vf vmid vmid sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC6 vmid vf vmid vmid sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM0 vf vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XM1 vf vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XM2 vf vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XM3 vf vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XM4 vf vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XM5 vf vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XM6 vf vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* high comparator, fault while vf stands above vmid by n UT ln 2.5
* Two units against five set the threshold, about 35 mV at 27 C and 40 mV at 70 C. The
* pair stays in weak inversion at its 28 nA tail, where the ratio gives the offset.
XH1a high_mirror vf high_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH1b high_mirror vf high_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2a high_out vmid high_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2b high_out vmid high_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2c high_out vmid high_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2d high_out vmid high_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2e high_out vmid high_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP1 high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP2 high_out high_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, a stack of two narrow copies of the bank
XHT0 high_tail ibias high_t1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHT1 high_t1 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output high while the bias is missing
XHF high_out bias_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage to full swing, its sink a narrow copy of the bank
XHS high_ok high_out vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHK high_ok ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low while the bias is missing
XHG high_ok bias_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low comparator, fault while vf stands below vmid by n UT ln 2.5
XL1a low_mirror vmid low_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1b low_mirror vmid low_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2a low_out vf low_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2b low_out vf low_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2c low_out vf low_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2d low_out vf low_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2e low_out vf low_tail vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1 low_mirror low_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2 low_out low_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail
XLT0 low_tail ibias low_t1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT1 low_t1 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output high while the bias is missing
XLF low_out bias_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage
XLS low_ok low_out vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK low_ok ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low while the bias is missing
XLG low_ok bias_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fault, high unless all four checks pass
XFP0 fault bias_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP1 fault vmid_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP2 fault high_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP3 fault low_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN0 fault bias_ok fault_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN1 fault_1 vmid_ok fault_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN2 fault_2 high_ok fault_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN3 fault_3 low_ok vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* off is fault or pd
XOP0 run_1 pd vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XOP1 run fault run_1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XON0 run pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON1 run fault vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* driver for the 150 fF of every block's power-down input
XDRP off run vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRN off run vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends interlock
