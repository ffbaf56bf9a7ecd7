* BISQ headroom bench

.include bisq_netlist.spice
.include bisq_fixture.spice

* select KLU, which ran the transients of this circuit about 1.5 times as fast as the sparse solver
.options klu
vin src 0 dc 0 ac 1
vcm src_cm 0 0

* sense replicas of the core's current sources
* The extracted core renumbers its devices, so each core source is mirrored here by one
* finger of the same device and length, whose gate and drain follow the core's own nodes
* through unity buffers and draw nothing from them. Its vdsat is the core finger's.
* Core nets carry their extracted names (xinput_tail for xinput.tail), so this bench
* runs on the drawn core only.
einput_g input_g 0 xdut.vbp 0 1
einput_d input_d 0 xdut.xcore.xinput_tail 0 1
xinput_ref input_d input_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
eshift_p_d shift_p_d 0 xdut.xcore.xshifter_follower_p 0 1
xshift_p_ref shift_p_d input_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
eshift_n_d shift_n_d 0 xdut.xcore.xshifter_follower_n 0 1
xshift_n_ref shift_n_d input_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
ecell_g cell_g 0 xdut.vbq 0 1
ecell0_d cell0_d 0 xdut.xcore.xcell0_tail 0 1
xcell0_ref cell0_d cell_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
ecell1_d cell1_d 0 xdut.xcore.xcell1_tail 0 1
xcell1_ref cell1_d cell_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
ecell2_d cell2_d 0 xdut.xcore.xcell2_tail 0 1
xcell2_ref cell2_d cell_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
ecell3_d cell3_d 0 xdut.xcore.xcell3_tail 0 1
xcell3_ref cell3_d cell_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
ecell4_d cell4_d 0 xdut.xcore.xcell4_tail 0 1
xcell4_ref cell4_d cell_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
ecell5_d cell5_d 0 xdut.xcore.xcell5_tail 0 1
xcell5_ref cell5_d cell_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

.save v(in_p) v(in_n) v(out_p) v(out_n)
+ v(xdut.xcore.xinput_tail) v(xdut.xcore.xshifter_follower_p) v(xdut.xcore.xshifter_follower_n)
+ v(xdut.xcore.xcell0_tail) v(xdut.xcore.xcell1_tail) v(xdut.xcore.xcell2_tail)
+ v(xdut.xcore.xcell3_tail) v(xdut.xcore.xcell4_tail) v(xdut.xcore.xcell5_tail)
+ v(xdut.vbq) v(xdut.vgc) v(xdut.vgi)
+ @m.xinput_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshift_p_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xshift_n_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbuffer.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbuffer.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcell0_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell1_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcell2_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell3_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcell4_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcell5_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xbias.sense_copy) v(xdut.xbias.vsink) v(xdut.xtailbias.vflat) v(xdut.xtailbias.vdiv)
+ v(xdut.xtailbias.rise) v(xdut.vbt)
+ @m.xdut.xbias.xm10.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xtailbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xtailbias.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtailbias.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xtailbias.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ v(xdut.xtailbias.excess) v(xdut.xtailbias.vceil) v(xdut.xtailbias.vtop)
+ @m.xdut.xtailbias.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xtailbias.xm8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xtailbias.xm9.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xtailbias.xm11.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtailbias.xm13.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xtailbias.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xtailbias.xm16.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtailbias.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xtailbias.xm9.msky130_fd_pr__nfet_01v8[id]

.control
.include trim.ctl

* idle bias at the trimmed codes
tran 5p 100n 0 25p

* margins, Vsd or Vds over vdsat
let h_input_m = vddc - v(xdut.xcore.xinput_tail) - @m.xinput_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_shift_p_m = vddc - v(xdut.xcore.xshifter_follower_p) - @m.xshift_p_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_shift_n_m = vddc - v(xdut.xcore.xshifter_follower_n) - @m.xshift_n_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_buffer_p_m = vddc - v(out_p) - @m.xdut.xbuffer.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_buffer_n_m = vddc - v(out_n) - @m.xdut.xbuffer.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_cell0_m = vddc - v(xdut.xcore.xcell0_tail) - @m.xcell0_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_cell1_m = vddc - v(xdut.xcore.xcell1_tail) - @m.xcell1_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_cell2_m = vddc - v(xdut.xcore.xcell2_tail) - @m.xcell2_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_cell3_m = vddc - v(xdut.xcore.xcell3_tail) - @m.xcell3_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_cell4_m = vddc - v(xdut.xcore.xcell4_tail) - @m.xcell4_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_cell5_m = vddc - v(xdut.xcore.xcell5_tail) - @m.xcell5_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_bias5_m = v(xdut.vbq) - @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let h_bias7_m = v(xdut.vgc) - @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let h_bias9_m = v(xdut.vgi) - @m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let h_bias10_m = v(xdut.xbias.sense_copy) - @m.xdut.xbias.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let h_bias12_m = vddc - v(xdut.xbias.vsink) - @m.xdut.xbias.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_tail1_m = vddc - v(xdut.xtailbias.vflat) - @m.xdut.xtailbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_tail4_m = v(xdut.xtailbias.vdiv) - @m.xdut.xtailbias.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let h_tail5_m = v(xdut.xtailbias.rise) - @m.xdut.xtailbias.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let h_tail10_m = vddc - v(xdut.vbt) - @m.xdut.xtailbias.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_tail7_m = vddc - v(xdut.xtailbias.excess) - @m.xdut.xtailbias.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_tail8_m = v(xdut.xtailbias.excess) - @m.xdut.xtailbias.xm8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let h_tail9_m = v(xdut.xtailbias.excess) - @m.xdut.xtailbias.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let h_tail11_m = v(xdut.vbt) - @m.xdut.xtailbias.xm11.msky130_fd_pr__nfet_01v8[vdsat]
let h_tail13_m = v(xdut.xtailbias.vceil) - @m.xdut.xtailbias.xm13.msky130_fd_pr__nfet_01v8[vdsat]
let h_tail14_m = vddc - v(xdut.xtailbias.vtop) - @m.xdut.xtailbias.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_tail16_m = v(xdut.xtailbias.vceil) - @m.xdut.xtailbias.xm16.msky130_fd_pr__nfet_01v8[vdsat]
let h_excess_m = @m.xdut.xtailbias.xm9.msky130_fd_pr__nfet_01v8[id] / @m.xdut.xtailbias.xm6.msky130_fd_pr__pfet_01v8_lvt[id]

* average each margin after settling, from -1 V so that a failed measure fails the row
let h_input = -1
meas tran h_input avg h_input_m from=80n to=100n
let h_shift_p = -1
meas tran h_shift_p avg h_shift_p_m from=80n to=100n
let h_shift_n = -1
meas tran h_shift_n avg h_shift_n_m from=80n to=100n
let h_buffer_p = -1
meas tran h_buffer_p avg h_buffer_p_m from=80n to=100n
let h_buffer_n = -1
meas tran h_buffer_n avg h_buffer_n_m from=80n to=100n
let h_cell0 = -1
meas tran h_cell0 avg h_cell0_m from=80n to=100n
let h_cell1 = -1
meas tran h_cell1 avg h_cell1_m from=80n to=100n
let h_cell2 = -1
meas tran h_cell2 avg h_cell2_m from=80n to=100n
let h_cell3 = -1
meas tran h_cell3 avg h_cell3_m from=80n to=100n
let h_cell4 = -1
meas tran h_cell4 avg h_cell4_m from=80n to=100n
let h_cell5 = -1
meas tran h_cell5 avg h_cell5_m from=80n to=100n
let h_bias5 = -1
meas tran h_bias5 avg h_bias5_m from=80n to=100n
let h_bias7 = -1
meas tran h_bias7 avg h_bias7_m from=80n to=100n
let h_bias9 = -1
meas tran h_bias9 avg h_bias9_m from=80n to=100n

* current sources of the tail bias and the replica's sink chain
let h_bias10 = -1
meas tran h_bias10 avg h_bias10_m from=80n to=100n
let h_bias12 = -1
meas tran h_bias12 avg h_bias12_m from=80n to=100n
let h_tail1 = -1
meas tran h_tail1 avg h_tail1_m from=80n to=100n
let h_tail4 = -1
meas tran h_tail4 avg h_tail4_m from=80n to=100n
let h_tail5 = -1
meas tran h_tail5 avg h_tail5_m from=80n to=100n
let h_tail10 = -1
meas tran h_tail10 avg h_tail10_m from=80n to=100n
let h_tail7 = -1
meas tran h_tail7 avg h_tail7_m from=80n to=100n
let h_tail13 = -1
meas tran h_tail13 avg h_tail13_m from=80n to=100n
let h_tail14 = -1
meas tran h_tail14 avg h_tail14_m from=80n to=100n
let h_tail16 = -1
meas tran h_tail16 avg h_tail16_m from=80n to=100n

* clamp of the tail bias, read only while it limits
* Below the ceiling the ceiling device xm8 sinks all of the rise in triode by design, and the
* excess mirror xm9 and xm11 carries nothing, so these three are read only where the excess
* exceeds 1 % of the rise.
let h_excess = -1
meas tran h_excess avg h_excess_m from=80n to=100n
let h_tail8 = -1
meas tran h_tail8 avg h_tail8_m from=80n to=100n
let h_tail9 = -1
meas tran h_tail9 avg h_tail9_m from=80n to=100n
let h_tail11 = -1
meas tran h_tail11 avg h_tail11_m from=80n to=100n

* check that every sensed core net is driven
* A net name that the extraction lacks would leave its sense buffer on a floating node near
* 0 V, which reads as a large margin, so such a run fails the row instead.
* The tails of cells that the code turns off carry no current and are not checked.
let h_sensed = 2
foreach node xinput_tail xshifter_follower_p xshifter_follower_n
  let h_level = -1
  meas tran h_level avg v(xdut.xcore.$node) from=80n to=100n
  if h_level < h_sensed
    let h_sensed = h_level
  end
end
let h_bit = 0
foreach node xcell0_tail xcell1_tail xcell2_tail xcell3_tail xcell4_tail xcell5_tail
  if floor(trim_q / 2^h_bit) - 2 * floor(trim_q / 2^(h_bit + 1)) = 1
    let h_level = -1
    meas tran h_level avg v(xdut.xcore.$node) from=80n to=100n
    if h_level < h_sensed
      let h_sensed = h_level
    end
  end
  let h_bit = h_bit + 1
end

* find the smallest margin and its source
let h_min = h_input
set h_limit = xdut.xcore.xinput.xm3
if h_shift_p < h_min
  let h_min = h_shift_p
  set h_limit = xdut.xcore.xshifter.xm3
end
if h_shift_n < h_min
  let h_min = h_shift_n
  set h_limit = xdut.xcore.xshifter.xm4
end
if h_buffer_p < h_min
  let h_min = h_buffer_p
  set h_limit = xdut.xbuffer.xm3
end
if h_buffer_n < h_min
  let h_min = h_buffer_n
  set h_limit = xdut.xbuffer.xm4
end
if h_bias5 < h_min
  let h_min = h_bias5
  set h_limit = xdut.xbias.xm5
end
if h_bias7 < h_min
  let h_min = h_bias7
  set h_limit = xdut.xbias.xm7
end
if h_bias9 < h_min
  let h_min = h_bias9
  set h_limit = xdut.xbias.xm9
end
if h_bias10 < h_min
  let h_min = h_bias10
  set h_limit = xdut.xbias.xm10
end
if h_bias12 < h_min
  let h_min = h_bias12
  set h_limit = xdut.xbias.xm12
end
if h_tail1 < h_min
  let h_min = h_tail1
  set h_limit = xdut.xtailbias.xm1
end
if h_tail4 < h_min
  let h_min = h_tail4
  set h_limit = xdut.xtailbias.xm4
end
if h_tail5 < h_min
  let h_min = h_tail5
  set h_limit = xdut.xtailbias.xm5
end
if h_tail10 < h_min
  let h_min = h_tail10
  set h_limit = xdut.xtailbias.xm10
end
if h_tail7 < h_min
  let h_min = h_tail7
  set h_limit = xdut.xtailbias.xm7
end
if h_tail13 < h_min
  let h_min = h_tail13
  set h_limit = xdut.xtailbias.xm13
end
if h_tail14 < h_min
  let h_min = h_tail14
  set h_limit = xdut.xtailbias.xm14
end
if h_tail16 < h_min
  let h_min = h_tail16
  set h_limit = xdut.xtailbias.xm16
end
let clamp_excess_pct = h_excess * 100
if h_excess > 0.01
  echo "clamp limits: xm8, xm9 and xm11 of the tail bias are read"
  if h_tail8 < h_min
    let h_min = h_tail8
    set h_limit = xdut.xtailbias.xm8
  end
  if h_tail9 < h_min
    let h_min = h_tail9
    set h_limit = xdut.xtailbias.xm9
  end
  if h_tail11 < h_min
    let h_min = h_tail11
    set h_limit = xdut.xtailbias.xm11
  end
else
  echo "clamp idle: xm8 (in triode by design), xm9 and xm11 of the tail bias are not read"
end

* count only the cell tails that the trimmed code turns on
if trim_q - 2 * floor(trim_q / 2) = 1
  if h_cell0 < h_min
    let h_min = h_cell0
    set h_limit = xdut.xcore.xcell0.xm3
  end
end
if floor(trim_q / 2) - 2 * floor(trim_q / 4) = 1
  if h_cell1 < h_min
    let h_min = h_cell1
    set h_limit = xdut.xcore.xcell1.xm3
  end
end
if floor(trim_q / 4) - 2 * floor(trim_q / 8) = 1
  if h_cell2 < h_min
    let h_min = h_cell2
    set h_limit = xdut.xcore.xcell2.xm3
  end
end
if floor(trim_q / 8) - 2 * floor(trim_q / 16) = 1
  if h_cell3 < h_min
    let h_min = h_cell3
    set h_limit = xdut.xcore.xcell3.xm3
  end
end
if floor(trim_q / 16) - 2 * floor(trim_q / 32) = 1
  if h_cell4 < h_min
    let h_min = h_cell4
    set h_limit = xdut.xcore.xcell4.xm3
  end
end
if floor(trim_q / 32) = 1
  if h_cell5 < h_min
    let h_min = h_cell5
    set h_limit = xdut.xcore.xcell5.xm3
  end
end

echo trimmed codes q $&trim_q f $&trim_f
echo limiting source $h_limit
let tail_margin_v = h_min
if h_sensed < 0.3
  echo "error: a sensed core net sits at $&h_sensed V, so the margins are not read"
  let tail_margin_v = -1
end
print clamp_excess_pct tail_margin_v
.endc
.end
