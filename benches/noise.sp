* BISQ noise bench

.include bisq_netlist.spice
.include bisq_fixture.spice
vin src 0 dc 0 ac 1
vcm src_cm 0 0
* name the noise vectors too, because .noise aborts when a .save list leaves them out
.save v(in_p) v(in_n) v(out_p) v(out_n) onoise_spectrum inoise_spectrum onoise_total inoise_total

* select the sparse solver, because KLU does not run .noise in this ngspice build
.options sparse

.control
.include trim.ctl

* noise at the trimmed codes
noise v(out_p,out_n) vin lin 3 899meg 901meg
setplot noise1
let n_freq = real(frequency[1])
let n_sin = inoise_spectrum[1]^2

* noise factor against a 200 ohm source at 290 K
* vin is the differential EMF, so inoise_spectrum (V/sqrt(Hz)) squared compares directly
* with 4kTR of the whole 200 ohm.
let nf_db = 10 * log10(1 + n_sin / (4 * 1.380649e-23 * 290 * 200))
echo trimmed codes q $&trim_q f $&trim_f
echo noise taken at $&n_freq Hz
print nf_db
.endc
.end
