* BISQ power bench

.include bisq_netlist.spice
.include bisq_fixture.spice
vin src 0 dc 0 ac 1
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n) i(vdd)

.control
.include trim.ctl

* idle supply at the trimmed codes
tran 5p 100n 0 25p
let p_supply = -i(vdd)
* start from 1 A so that a failed measure fails the row
let p_idd = 1
meas tran p_idd avg p_supply from=50n to=100n
echo trimmed codes q $&trim_q f $&trim_f
let total_mw = p_idd * vddc * 1000
print total_mw
.endc
.end
