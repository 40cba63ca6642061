.subckt op1 in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk pd vdd vss pw
X1 vss xamp_g2 u vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 u xamp_o2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
X3 xamp_z u vss sky130_fd_pr__res_high_po_0p35 l=15
X4 net_1 u vss sky130_fd_pr__res_high_po_5p73 l=5.78
X5 xarray_ladder5 u vss sky130_fd_pr__res_high_po_0p35 l=200
Cw1 u vss 1e-15
.ends op1
