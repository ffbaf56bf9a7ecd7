* BISQ datasheet noise figure curve

.include ../bisq_netlist.spice
.include ../bisq_fixture.spice
vin src 0 dc 0 ac 1
vcm src_cm 0 0
* name the noise vectors too, because .noise aborts when a .save list leaves them out
.save v(in_p) v(in_n) v(out_p) v(out_n) onoise_spectrum inoise_spectrum onoise_total inoise_total

* select the sparse solver, because KLU does not run .noise in this ngspice build
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include ../trim.ctl

* sweep the noise at the trimmed codes on a 1 MHz grid
noise v(out_p,out_n) vin lin 101 850meg 950meg
setplot noise1

* noise figure against the whole 200 ohm source at 290 K
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 200))
wrdata noise_figure.dat nf_db

* print the point at 900 MHz, the 51st of the grid
let n_freq = real(frequency[50])
echo noise taken at $&n_freq Hz
let nf_900_db = nf_db[50]
let q_code = trim_q
let f_code = trim_f
print nf_900_db q_code f_code
.endc
.end
