* BISQ datasheet Q code step waveform

.include ../bisq_netlist.spice
.include ../bisq_fixture.spice

* -50 dBm available from 200 ohm, 4 mV peak differential EMF
vin src 0 dc 0 ac 1 sin(0 4m 900meg)
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n) v(q5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include ../trim.ctl

* step the Q code from 31 to 32 at 200 ns with 100 ps edges, as the codestep bench does
setplot const
let step_t0 = 200e-9
let step_t1 = step_t0 + 100e-12
let step_hi = vddc
let step_lo = 0
alter vq0 dc = $&step_hi
alter vq1 dc = $&step_hi
alter vq2 dc = $&step_hi
alter vq3 dc = $&step_hi
alter vq4 dc = $&step_hi
alter vq5 dc = $&step_lo
alter @vq0[pwl] = [ 0 $&step_hi $&step_t0 $&step_hi $&step_t1 $&step_lo ]
alter @vq1[pwl] = [ 0 $&step_hi $&step_t0 $&step_hi $&step_t1 $&step_lo ]
alter @vq2[pwl] = [ 0 $&step_hi $&step_t0 $&step_hi $&step_t1 $&step_lo ]
alter @vq3[pwl] = [ 0 $&step_hi $&step_t0 $&step_hi $&step_t1 $&step_lo ]
alter @vq4[pwl] = [ 0 $&step_hi $&step_t0 $&step_hi $&step_t1 $&step_lo ]
alter @vq5[pwl] = [ 0 $&step_lo $&step_t0 $&step_lo $&step_t1 $&step_hi ]

echo "running the code step transient to 600 ns"
tran 25p 600n 0 25p
linearize v(out_p) v(out_n) v(q5)

* write the differential output with the MSB pin
let out_diff = v(out_p) - v(out_n)
let q5_pin = v(q5)
wrdata codestep.dat out_diff q5_pin

* compare the amplitude over 150 to 200 ns with that over 550 to 600 ns
let before_window = out_diff[6000,7999]
let final_window = out_diff[22000,23999]
let amp_before_mv = 1e3 * (vecmax(before_window) - vecmin(before_window)) / 2
let amp_final_mv = 1e3 * (vecmax(final_window) - vecmin(final_window)) / 2
let amp_change_db = 20 * log10(amp_final_mv / amp_before_mv)
let q_code_trim = trim_q
let f_code = trim_f
print amp_before_mv amp_final_mv amp_change_db q_code_trim f_code
.endc
.end
