* BISQ leads outside the core

* Estimated capacitance of the routes that stay outside the drawn core: coil leads,
* input pads and the outputs to the mixer. They stay after the core is drawn.
.subckt bisq_leads tank_p tank_n in_p in_n out_p out_n vss
ccoil_p tank_p vss 50f
ccoil_n tank_n vss 50f
cin_p in_p vss 50f
cin_n in_n vss 50f
cout_p out_p vss 100f
cout_n out_n vss 100f
.ends bisq_leads
