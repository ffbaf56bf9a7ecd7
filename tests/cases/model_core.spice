* Core with two input devices and an input bias resistor, for the model's noise split

.subckt bisq_input in_p in_n tank_p
X9 tank_p in_p tail tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10
.ends bisq_input

.subckt bisq_core vdd vss in_p in_n tank_p tank_n
X0 tank_n in_p tail tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=250 nf=50
X3 tank_p in_n tail tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=250 nf=50
X7 tank_p ls_n cell_tail cell_tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=8
X110 in_n vgi vss sky130_fd_pr__res_high_po_0p35 l=9
C5 in_p vss 2f
.ends bisq_core
