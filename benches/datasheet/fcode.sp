* BISQ datasheet centre frequency against frequency code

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

* sweep every frequency code at the trimmed Q code, 0.5 MHz grid
setplot const
let sweep_f = 0
while sweep_f < 16
  foreach bit 0 1 2 3
    let code_v = vddc * (floor(sweep_f / 2^$bit) - 2 * floor(sweep_f / 2^($bit + 1)))
    alter vf$bit dc = $&code_v
  end
  ac lin 1201 600meg 1200meg
  let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  wrdata fcode_{$&sweep_f}.dat gain_db
  destroy all
  let sweep_f = sweep_f + 1
end

setplot const
let q_code = trim_q
let f_code = trim_f
let f_codes_swept = sweep_f
print q_code f_code f_codes_swept
.endc
.end
