* BISQ ac bench

.include bisq_netlist.spice
.include bisq_fixture.spice
vin src 0 dc 0 ac 1
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n)

.control
.include trim.ctl

* response at the trimmed codes, 0.5 MHz grid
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
let q_code = trim_q
let f_code = trim_f
let f_bracketed = trim_f_bracketed
print gain_db bw_mhz flatness_db centre_mhz centre_error_mhz tank_gain_db buffer_gain_db q_code f_code f_bracketed

* stability margin: first Q code at the trimmed frequency code whose resonance grows
* The phase rises through the peak of a growing resonance and falls through a decaying one,
* and that sign holds where the bandwidth is too narrow for the grid.
setplot const
let margin_lo = trim_q
let margin_mid = trim_q
let margin_hi = 64
while margin_hi - margin_lo > 1
  let margin_mid = floor((margin_lo + margin_hi) / 2)
  foreach bit 0 1 2 3 4 5
    let code_v = vddc * (floor(margin_mid / 2^$bit) - 2 * floor(margin_mid / 2^($bit + 1)))
    alter vq$bit dc = $&code_v
  end
  ac lin 801 700meg 1100meg
  let m_gain = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  let m_phase = cph((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  let m_fpk = 0
  let m_pha = 0
  let m_phb = 0
  meas ac m_fpk max_at m_gain
  let m_fa = m_fpk - 4e6
  let m_fb = m_fpk + 4e6
  meas ac m_pha find m_phase at=$&m_fa
  meas ac m_phb find m_phase at=$&m_fb
  if m_phb > m_pha
    let margin_hi = margin_mid
  else
    let margin_lo = margin_mid
  end
  destroy all
end
setplot const
let q_unstable = margin_hi
let q_margin_codes = margin_hi - trim_q

* frequency reserve, codes left on either side of the trimmed one
let f_reserve_codes = min(trim_f, 15 - trim_f)
print q_unstable q_margin_codes f_reserve_codes
.endc
.end
