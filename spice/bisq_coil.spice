* BISQ coil model

* Two coupled halves with 16 nH and 11.3 ohm between the tank nodes give Q 8 at 900 MHz
* and 27 C for any coupling. The coupling is drawn as its exact tee, each half 8 nH with -M
* in the centre branch, rather than as a K element: in this ngspice a transient that follows
* a transient with a K element starts from a false operating point (tank at -0.55 V).
* coil_k is the worst case of the k sweep.
.param coil_k = 0.7

* Series loss follows the thick top metal, 3.5e-3 a kelvin about 27 C
.param coil_tc = 3.5e-3

.subckt bisq_coil tank_p tank_n center coupling={coil_k} tc={coil_tc}
.param mutual = {8n * coupling / (1 + coupling)}
l1 tank_p half_p 8n
r1 half_p tee 5.65 tc1={tc}
l2 tee half_n 8n
r2 half_n tank_n 5.65 tc1={tc}
lcommon tee center {-mutual}
.ends bisq_coil
