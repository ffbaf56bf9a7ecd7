* BISQ core: input pair, shifters, negative-gm array and capacitor bank

.subckt bisq_core vdd vss in_p in_n tank_p tank_n ls_p ls_n vbp vbq vgi vgc
+ q5 q4 q3 q2 q1 q0 f3 f2 f1 f0

* input pair and level shifters
xinput in_p in_n tank_p tank_n vbp vgi vdd vss bisq_input
xshifter tank_p tank_n ls_p ls_n vbp vgc vdd vss bisq_shifter

* negative-gm array, binary weights as fingers
xcell0 tank_p tank_n ls_p ls_n vbq q0 vdd vss bisq_negcell weight=1
xcell1 tank_p tank_n ls_p ls_n vbq q1 vdd vss bisq_negcell weight=2
xcell2 tank_p tank_n ls_p ls_n vbq q2 vdd vss bisq_negcell weight=4
xcell3 tank_p tank_n ls_p ls_n vbq q3 vdd vss bisq_negcell weight=8
xcell4 tank_p tank_n ls_p ls_n vbq q4 vdd vss bisq_negcell weight=16
xcell5 tank_p tank_n ls_p ls_n vbq q5 vdd vss bisq_negcell weight=32

* frequency trim
xbank tank_p tank_n f0 f1 f2 f3 vdd vss bisq_capbank
.ends bisq_core
