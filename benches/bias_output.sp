output current of the bias bank at its nominal input
vdd vdd 0 {vdd}

* the nominal 5 uA into the input pin, as the macro's benches feed it
ibias vdd ibias 5u

* every output held at 0.8 V, about the level of the amplifiers' bias diodes
vib1_1 ib1_1 0 0.8
vib2_1 ib2_1 0 0.8
vibk_1 ibk_1 0 0.8
vib1_2 ib1_2 0 0.8
vib2_2 ib2_2 0 0.8
vib1_3 ib1_3 0 0.8
vib2_3 ib2_3 0 0.8
vib1_4 ib1_4 0 0.8
vib2_4 ib2_4 0 0.8

xdut ibias ib1_1 ib2_1 ibk_1 ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 0 vdd 0 bias

.control
op
let ib1_1_ua = i(vib1_1)*1e6
let ib2_1_ua = i(vib2_1)*1e6
let ibk_1_ua = i(vibk_1)*1e6
print ib1_1_ua ib2_1_ua ibk_1_ua
quit
.endc
.end
