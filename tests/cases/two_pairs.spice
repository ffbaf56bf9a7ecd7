* two cross-coupled fingers a side, as Magic extracts them
.subckt pair tank_p tank_n gate_p gate_n tail
X0 tank_p gate_n tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.35
X1 tail gate_n tank_p tail sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.35
X2 tank_n gate_p tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.35
X3 tank_n gate_p tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.35
Cw0 tank_p tank_n 1e-16
.ends pair
