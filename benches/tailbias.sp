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

* second copy of the block, held on its ceiling
* 30 uA drawn from its rise node keeps its clamp active at every temperature, so its
* ceiling device xm8 carries the ceiling itself at its own drain level.
xceiling ibias ceiling_vbt ceiling_vsense vdd 0 bisq_tailbias
iceiling xceiling.rise 0 30u

.save vsink#branch v(vbt)
+ @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xceiling.xm8.msky130_fd_pr__nfet_01v8_lvt[id]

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

* rise and ceiling over temperature at the window's supplies
* Both are the clamp's own currents: the rise in xm6 and the ceiling in the held copy's xm8.
* The crossover is where the rise meets the ceiling, interpolated on the 1 K grid, and the
* margin is the smallest ratio of ceiling to rise from 7 to 47 C. The sweep runs from -40 C,
* so grid point k lies at k - 40 C.
let window_vdd = vector(3)
let window_vdd[0] = 1.71
let window_vdd[1] = 1.8
let window_vdd[2] = 1.89
let window_ceiling = vector(3)
let window_crossover = vector(3)
let window_margin = vector(3)
let supply_index = 0
while supply_index < 3
  let supply = window_vdd[supply_index]
  alter vdd dc = $&supply
  dc temp -40 150 1
  let rise_ua = @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let ceiling_ua = @m.xceiling.xm8.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let ceiling_ratio = ceiling_ua / rise_ua
  let crossover = 999
  let point = 1
  while point < length(ceiling_ratio)
    if ceiling_ratio[point] <= 1 & ceiling_ratio[point - 1] > 1
      let crossover = point - 41 + (ceiling_ratio[point - 1] - 1) / (ceiling_ratio[point - 1] - ceiling_ratio[point])
      break
    end
    let point = point + 1
  end
  if crossover > 998
    echo "note: the rise does not reach the ceiling below 150 C at $&supply V"
  end
  let const.window_ceiling[supply_index] = ceiling_ua[87]
  let const.window_crossover[supply_index] = crossover
  let const.window_margin[supply_index] = vecmin(ceiling_ratio[47,87])
  setplot const
  let supply_index = supply_index + 1
end

* figures at 1.71, 1.8 and 1.89 V, the ceiling at 47 C
let ceiling_1v71_ua = window_ceiling[0]
let ceiling_1v8_ua = window_ceiling[1]
let ceiling_1v89_ua = window_ceiling[2]
let crossover_1v71_c = window_crossover[0]
let crossover_1v8_c = window_crossover[1]
let crossover_1v89_c = window_crossover[2]
let ceiling_margin_1v71 = window_margin[0]
let ceiling_margin_1v8 = window_margin[1]
let ceiling_margin_1v89 = window_margin[2]
let ceiling_margin = vecmin(window_margin)
print ceiling_1v71_ua ceiling_1v8_ua ceiling_1v89_ua
print crossover_1v71_c crossover_1v8_c crossover_1v89_c
print ceiling_margin_1v71 ceiling_margin_1v8 ceiling_margin_1v89 ceiling_margin
.endc
.end
