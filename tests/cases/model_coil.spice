* Coil with unequal halves, for the model's coil reader

.subckt other_coil a b
l1 a b 99n
.ends other_coil

.subckt bisq_coil tank_p tank_n center coupling=0.5
.param mutual = {4n * coupling / (1 + coupling)}
l1 tank_p half_p 4n
r1 half_p tee 1.5
l2 tee half_n 6n
r2 half_n tank_n 2.5
lcommon tee center {-mutual}
.ends bisq_coil
