* BISQ top level

.subckt bisq vdd vss in_p in_n out_p out_n ibias q5 q4 q3 q2 q1 q0 f3 f2 f1 f0
xcore vdd vss in_p in_n tank_p tank_n ls_p ls_n vbp vbq vgi vgc
+ q5 q4 q3 q2 q1 q0 f3 f2 f1 f0 bisq_core
xcoil tank_p tank_n center bisq_coil
xdamp center vss bisq_ctdamp
xbuffer tank_p tank_n out_p out_n vbp vdd vss bisq_buffer
xbias ibias vbp vbq vgi vgc vdd vss vbt vsense bisq_bias
xtailbias vbp vbt vsense vdd vss bisq_tailbias
xleads tank_p tank_n in_p in_n out_p out_n vss bisq_leads
.ends bisq
