* BISQ datasheet gain curve

.include ../bisq_netlist.spice
.include ../bisq_fixture.spice
vin src 0 dc 0 ac 1
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include ../trim.ctl

* sweep the trimmed response on a 0.5 MHz grid
ac lin 801 700meg 1100meg
let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
wrdata gain.dat gain_db

* print the peak
let g_peak = -999
let f_peak = 0
meas ac g_peak max gain_db
meas ac f_peak max_at gain_db
let peak_gain_db = g_peak
let centre_mhz = f_peak / 1e6
let centre_error_mhz = abs(f_peak - 900e6) / 1e6
let q_code = trim_q
let f_code = trim_f
print peak_gain_db centre_mhz centre_error_mhz q_code f_code
.endc
.end
