* Coil that lacks its second resistor, for the model's coil reader

.subckt bisq_coil tank_p tank_n center
l1 tank_p half_p 8n
r1 half_p tee 5.65
l2 tee tank_n 8n
.ends bisq_coil
