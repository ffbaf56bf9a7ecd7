* BISQ tail bias bench

* reference and master diode as in bisq_bias
vdd vdd 0 {vdd}
ibias ibias 0 50u
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

xdut ibias vbt vsense vdd 0 bisq_tailbias

* array tail sink of bisq_bias, drain held at its master diode's level
vsink sink 0 0.9
xsink sink vbt 0 0 sky130_fd_pr__nfet_01v8 L=2 W=320 nf=20
+ ad=46.4 as=51.04 pd=325.8 ps=358.38

.control
set num_threads=1

* sink current at the edges of the hold window
* The window's temperatures replace the corner's own, which the hold does not cover.
option temp=7
op
option temp=27
op
option temp=47
op

* ratio of the hot edge to the cold edge
setplot const
let tb_cold_ua = -op1.vsink#branch * 1e6
let tb_trim_ua = -op2.vsink#branch * 1e6
let tb_hot_ua = -op3.vsink#branch * 1e6
let tb_vbt = op2.v(vbt)
let rise_ratio = tb_hot_ua / tb_cold_ua
print tb_cold_ua tb_trim_ua tb_hot_ua tb_vbt rise_ratio
.endc
.end
