* The kit's pw2dn junction, used through its model without series resistance. The combined
* model divides 900e-12 ohm by the area, and that conductance of about 4e11 S rounds away
* the p-well tie, so the well lands near 0.1 V in every operating point and a forward-biased
* well stalls the transient. Both junction factors follow the corner's well capacitance.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}

* The junction of the trim switches' p-well to its deep n-well. Cell netlists may hold subcircuit
* instances only, so the D element is wrapped. ip/op1.spice places it on the array's pw port,
* because Magic's extraction of the array holds that junction only as a capacitance.
.subckt well_diode anode cathode area=1 pj=1
Djunction anode cathode sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={pj}
.ends well_diode
