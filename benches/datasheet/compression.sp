* BISQ datasheet output power against input power

.include ../bisq_netlist.spice
.include ../bisq_fixture.spice
vin src 0 dc 0 ac 1 sin(0 0 900meg 0 0 0)
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include ../trim.ctl

* set up ten tones, closer together where the gain starts to fall
setplot const
let sweep_pin = vector(10)
let sweep_pout = vector(10)
let sweep_gain = vector(10)
let point = 0

foreach tone -60 -50 -44 -38 -34 -31 -28 -26 -23 -20
  * apply the tone, available power from the 200 ohm source
  let tone_dbm = $tone
  let tone_emf = sqrt(8 * 200 * 1e-3 * 10^(tone_dbm / 10))
  alter @vin[sin] = [ 0 $&tone_emf 900meg 0 0 0 ]
  tran 25p 200n 0 25p
  linearize v(in_p) v(in_n) v(out_p) v(out_n)

  * take the 900 MHz tone over the last 50 ns, exactly 45 cycles of 25 ps samples
  let pin_diff = v(in_p) - v(in_n)
  let out_diff = v(out_p) - v(out_n)
  let window_time = time[6000,7999]
  let pin_window = pin_diff[6000,7999]
  let out_window = out_diff[6000,7999]
  let phase = 2 * pi * 900e6 * window_time
  let pin_re = mean(pin_window * cos(phase))
  let pin_im = mean(pin_window * sin(phase))
  let out_re = mean(out_window * cos(phase))
  let out_im = mean(out_window * sin(phase))
  let out_peak = 2 * sqrt(out_re^2 + out_im^2)
  let tone_gain = db(sqrt(out_re^2 + out_im^2) / sqrt(pin_re^2 + pin_im^2))

  * record power into the 100 ohm load and the gain from the pins
  let tone_pout = 10 * log10(out_peak^2 / (2 * 100) / 1e-3)
  let sweep_pin[point] = tone_dbm
  let sweep_pout[point] = tone_pout
  let sweep_gain[point] = tone_gain
  echo "tone at $&tone_dbm dBm, output $&tone_pout dBm, gain $&tone_gain dB"
  destroy all
  let point = point + 1
end

* write the sweep with the input power as its scale
setplot new
let pin_dbm = const.sweep_pin
let pout_dbm = const.sweep_pout
let gain_db = const.sweep_gain
setscale pin_dbm
wrdata compression.dat pout_dbm gain_db

setplot const
let small_gain_db = sweep_gain[0]
let tones = point
let q_code = trim_q
let f_code = trim_f
print small_gain_db tones q_code f_code
.endc
.end
