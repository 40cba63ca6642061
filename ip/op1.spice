* OP1 is the unity-gain inverter u = -in with OP4's two input resistors, drawn as one
* cell by layout/op1.tcl. pw is the trim switches' p-well. Magic extracts its junction
* to the deep n-well only as a capacitance, so the junction is placed on this port by
* the level above.
.subckt op1 in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk pd vdd vss pw

xamp vmid s1 u ib1 ib2 ibk pd vdd vss ota_neutralized
xarray in u s1 x s4 vmid t0 t1 t2 t3 t4 t5 vdd vss pw ratio_array

.ends op1
