* BISQ core wire loads

* Estimated routing capacitance on the core's nets, to be removed once the core is drawn
* and its extraction takes their place.
.subckt bisq_wires tank_p tank_n ls_p ls_n vbq vss
* tank lines along the 63-cell row, about 300 um of metal 2
ctank_p tank_p vss 40f
ctank_n tank_n vss 40f
ctank tank_p tank_n 10f
* shifter outputs to every cell gate
cls_p ls_p vss 30f
cls_n ls_n vss 30f
cvbq vbq vss 30f
.ends bisq_wires
