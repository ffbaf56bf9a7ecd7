* BISQ power bench

.include bisq_netlist.spice
.include bisq_fixture.spice

* select KLU, which ran the transients of this circuit about 1.5 times as fast as the sparse solver
.options klu
vin src 0 dc 0 ac 1
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n) i(vdd)

.control
.include trim.ctl

* idle supply at the trimmed codes
* Save the buffer's source currents too, because the filter's figure of merit leaves the buffer out.
save @m.xdut.xbuffer.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbuffer.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5p 100n 0 25p
let p_supply = -i(vdd)
* start from 1 A so that a failed measure fails the row
let p_idd = 1
meas tran p_idd avg p_supply from=50n to=100n
echo trimmed codes q $&trim_q f $&trim_f
let total_mw = p_idd * vddc * 1000

* buffer share, from its two current sources
let p_buffer = abs(@m.xdut.xbuffer.xm3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbuffer.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let p_ibuf = 1
meas tran p_ibuf avg p_buffer from=50n to=100n
let buffer_mw = p_ibuf * vddc * 1000
let filter_mw = total_mw - buffer_mw
print total_mw buffer_mw filter_mw
.endc
.end
