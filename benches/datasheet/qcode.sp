* BISQ datasheet bandwidth against Q code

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

* sweep every Q code at the trimmed frequency code, 0.5 MHz grid
* The phase goes with the gain, because a growing resonance is told from a
* decaying one only by the sense of the phase through the peak.
setplot const
let sweep_q = 0
while sweep_q < 64
  foreach bit 0 1 2 3 4 5
    let code_v = vddc * (floor(sweep_q / 2^$bit) - 2 * floor(sweep_q / 2^($bit + 1)))
    alter vq$bit dc = $&code_v
  end
  ac lin 801 700meg 1100meg
  let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  let phase_rad = cph((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  wrdata qcode_{$&sweep_q}.dat gain_db phase_rad
  destroy all
  let sweep_q = sweep_q + 1
end

setplot const
let q_code = trim_q
let f_code = trim_f
let q_codes_swept = sweep_q
print q_code f_code q_codes_swept
.endc
.end
