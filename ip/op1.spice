* OP1 is the unity-gain inverter u = -in with OP4's two input resistors.
* It is to be drawn as one cell holding ota_neutralized and ratio_array, and its cmrr
* and trim rows are to run on that cell's extracted netlist. Until it is
* drawn, those rows are judged on this schematic and stay listed as open.
.subckt op1 in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk vdd vss

xamp vmid s1 u ib1 ib2 ibk vdd vss ota_neutralized
xarray in u s1 x s4 vmid t0 t1 t2 t3 t4 t5 vdd vss ratio_array

* estimated wire loads between amplifier and array
cws1 s1 vss 15f
cwu u vss 25f

.ends op1
