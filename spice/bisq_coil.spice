* BISQ coil model

* Two 8 nH halves with 5.65 ohm each give Q 8 at 900 MHz. The coil is not drawn,
* so this model stands in for it in every netlist.
.subckt bisq_coil tank_p tank_n center
l1 tank_p half_p 8n
r1 half_p center 5.65
l2 tank_n half_n 8n
r2 half_n center 5.65
.ends bisq_coil
