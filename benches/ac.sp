* BISQ ac bench

.include bisq_netlist.spice
.include bisq_fixture.spice
vin src 0 dc 0 ac 1
vcm src_cm 0 0

* probe coil of the same model, apart from the circuit, for its series resistance
xcoil_probe coil_probe 0 0 bisq_coil
vcoil_probe coil_probe 0 0.1
.save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n) vcoil_probe#branch

.control
.include trim.ctl

* response at the trimmed codes
.include response.ctl
let q_code = trim_q
let f_code = trim_f
let f_bracketed = trim_f_bracketed
print gain_db bw_mhz flatness_db centre_mhz centre_error_mhz tank_gain_db buffer_gain_db q_code f_code f_bracketed

* stability margin: first Q code at the trimmed frequency code whose resonance grows
setplot const
let margin_lo = trim_q
let margin_hi = 64
.include margin.ctl
let q_margin_codes = margin_hi - trim_q

* frequency reserve, codes left on either side of the trimmed one
let f_reserve_codes = min(trim_f, 15 - trim_f)
print q_unstable q_margin_codes f_reserve_codes

* coil series resistance at this corner's temperature, one half carrying the probe's current
op
let coil_r_ohm = 2 * 0.1 / abs(vcoil_probe#branch)
print coil_r_ohm
.endc
.end
