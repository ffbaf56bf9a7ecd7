* BISQ response at the applied codes

* Expects the pins in_p, in_n, out_p and out_n and the tank nets xdut.tank_p and xdut.tank_n.
* Leaves gain_db, bw_mhz, flatness_db, centre_mhz, centre_error_mhz, tank_gain_db and
* buffer_gain_db in the ac plot, with the gain vector and the measures a_fpk, a_flo and a_fhi.

* response on a 0.5 MHz grid
ac lin 801 700meg 1100meg
let gain = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let tank_gain = db((v(xdut.tank_p) - v(xdut.tank_n)) / (v(in_p) - v(in_n)))
let a_g900 = -999
let a_g890 = -999
let a_g910 = -999
let a_gpk = -999
let a_fpk = 0
let a_flo = 0
let a_fhi = 0
meas ac a_g900 find gain at=900meg
let a_t900 = -999
meas ac a_t900 find tank_gain at=900meg
meas ac a_g890 find gain at=890meg
meas ac a_g910 find gain at=910meg
meas ac a_gpk max gain
meas ac a_fpk max_at gain
let a_g3 = a_gpk - 3
meas ac a_flo when gain=a_g3 rise=1
meas ac a_fhi when gain=a_g3 fall=1

* figures
let gain_db = a_g900
let bw_mhz = (a_fhi - a_flo) / 1e6

* fail the bandwidth row when either -3 dB point was not found, because a zero would meet it
if a_flo = 0 | a_fhi = 0
  echo "note: a -3 dB point was not found, bandwidth set to fail"
  let bw_mhz = 9999
end
let flatness_db = abs(a_g890 - a_g900)
if abs(a_g910 - a_g900) > flatness_db
  let flatness_db = abs(a_g910 - a_g900)
end
let centre_mhz = a_fpk / 1e6
let centre_error_mhz = abs(a_fpk - 900e6) / 1e6
let tank_gain_db = a_t900
let buffer_gain_db = a_g900 - a_t900
