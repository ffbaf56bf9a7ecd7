* BISQ compression bench

.include bisq_netlist.spice
.include bisq_fixture.spice

* select KLU, which ran the transients of this circuit about 1.5 times as fast as the sparse solver
.options klu
vin src 0 dc 0 ac 1 sin(0 0 900meg 0 0 0)
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n)

.control
.include trim.ctl

* set up the search state
setplot const
let tone_dbm = -60
let tone_emf = 0
let tone_gain = 0
let gain_small = 0
let gain_drop = 0
let power_lo = -60
let power_hi = -20
let drop_lo = 0
let drop_hi = 0
let tone_run = 0

* Run 0 takes the small-signal gain at -60 dBm, run 1 checks -20 dBm and runs 2 to 9 bisect.
while tone_run < 10
  if tone_run = 0
    let tone_dbm = -60
  else
    if tone_run = 1
      let tone_dbm = -20
    else
      let tone_dbm = (power_lo + power_hi) / 2
    end
  end

  * apply the tone, available power from the 200 ohm source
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
  let tone_gain = db(sqrt(out_re^2 + out_im^2) / sqrt(pin_re^2 + pin_im^2))
  echo "tone at $&tone_dbm dBm, gain $&tone_gain dB"

  * narrow the bracket
  if tone_run = 0
    let gain_small = tone_gain
  else
    let gain_drop = gain_small - tone_gain
    if tone_run = 1
      let drop_hi = gain_drop
    else
      if gain_drop >= 1
        let power_hi = tone_dbm
        let drop_hi = gain_drop
      else
        let power_lo = tone_dbm
        let drop_lo = gain_drop
      end
    end
  end
  destroy all

  * stop when -20 dBm does not compress by 1 dB
  if tone_run = 1
    if drop_hi < 1
      break
    end
  end
  let tone_run = tone_run + 1
end

* interpolate the figure in dB between the ends of the last bracket
setplot const
if drop_hi < 1
  echo "note: gain drops only $&drop_hi dB at -20 dBm, so ip1db_dbm is the upper end of the search, a lower bound"
  let ip1db_dbm = power_hi
else
  let ip1db_dbm = power_lo + (1 - drop_lo) * (power_hi - power_lo) / (drop_hi - drop_lo)
end
let q_code = trim_q
let f_code = trim_f
print ip1db_dbm q_code f_code
.endc
.end
