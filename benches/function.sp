* BISQ function bench

.include bisq_netlist.spice
.include bisq_fixture.spice

* select KLU, which ran the transients of this circuit about 1.5 times as fast as the sparse solver
.options klu

* -50 dBm available from 200 ohm is 4 mV peak of differential EMF
vin src 0 dc 0 ac 1 sin(0 4m 900meg)
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n)

.control
.include trim.ctl

* tone at the trimmed codes, kept from 110 ns on
* The step is held to 10 ps because the trapezoidal rule warps the resonance. At 25 ps the
* gain at 900 MHz lands up to 0.3 dB off the ac bench, at 10 ps within 0.1 dB.
tran 5p 150n 110n 10p
linearize v(in_p) v(in_n) v(out_p) v(out_n)

* take the 900 MHz bin over the 36 whole cycles from 110 to 150 ns
let f_last = length(time) - 2
let f_time = time[0,f_last]
let f_in = v(in_p)[0,f_last] - v(in_n)[0,f_last]
let f_out = v(out_p)[0,f_last] - v(out_n)[0,f_last]
let f_cos = cos(2 * pi * 900e6 * f_time)
let f_sin = sin(2 * pi * 900e6 * f_time)
let f_in_amp = 2 * sqrt(mean(f_in * f_cos)^2 + mean(f_in * f_sin)^2)
let f_out_amp = 2 * sqrt(mean(f_out * f_cos)^2 + mean(f_out * f_sin)^2)
echo trimmed codes q $&trim_q f $&trim_f
echo tone at the pins $&f_in_amp V and at the output $&f_out_amp V
let gain_db = db(f_out_amp / f_in_amp)
print gain_db
.endc
.end
