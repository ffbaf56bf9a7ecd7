* BISQ Q code step

.include bisq_netlist.spice
.include bisq_fixture.spice

* select KLU, which ran the transients of this circuit about 1.5 times as fast as the sparse solver
.options klu

* -50 dBm available from 200 ohm, 4 mV peak differential EMF
vin src 0 dc 0 ac 1 sin(0 4m 900meg)
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.vbp) v(xdut.vbq)

.control
.include trim.ctl

* step the Q code from 31 to 32 at 200 ns with 100 ps edges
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
linearize v(out_p) v(out_n) v(xdut.vbp) v(xdut.vbq)

* envelope, one peak-to-peak per 45 samples (1.125 ns, just over one period)
let out_d = v(out_p) - v(out_n)
let env_span = 45
let env_count = floor((length(out_d) - 1) / env_span)
let env_amp = vector(env_count)
let env_t = vector(env_count)
let env_k = 0
while env_k < env_count
  let env_lo = env_k * env_span
  let env_hi = env_lo + env_span - 1
  let env_win = out_d[env_lo, env_hi]
  let env_amp[env_k] = (vecmax(env_win) - vecmin(env_win)) / 2
  let env_t[env_k] = time[env_hi]
  let env_k = env_k + 1
end

* amplitude before the step and at the end
let pre_sum = 0
let pre_n = 0
let fin_sum = 0
let fin_n = 0
let env_k = 0
while env_k < env_count
  if env_t[env_k] > 150e-9 & env_t[env_k] < step_t0
    let pre_sum = pre_sum + env_amp[env_k]
    let pre_n = pre_n + 1
  end
  if env_t[env_k] > 550e-9
    let fin_sum = fin_sum + env_amp[env_k]
    let fin_n = fin_n + 1
  end
  let env_k = env_k + 1
end
let pre_amp = pre_sum / pre_n
let fin_amp = fin_sum / fin_n

* deepest dip and last window outside 0.5 dB of the final amplitude
let dip_amp = 1e3
let settle_t = step_t0
let env_k = 0
while env_k < env_count
  if env_t[env_k] > step_t0 + env_span * 25e-12
    if env_amp[env_k] < dip_amp
      let dip_amp = env_amp[env_k]
    end
    if abs(20 * log10(env_amp[env_k] / fin_amp)) > 0.5
      let settle_t = env_t[env_k]
    end
  end
  let env_k = env_k + 1
end

* bias line excursions after the step
let vbp_before = 0
let vbq_before = 0
meas tran vbp_before find v(xdut.vbp) at=199n
meas tran vbq_before find v(xdut.vbq) at=199n
let vbp_dev = abs(v(xdut.vbp) - vbp_before)
let vbq_dev = abs(v(xdut.vbq) - vbq_before)
let vbp_peak = -1
let vbq_peak = -1
meas tran vbp_peak max vbp_dev from=200n to=600n
meas tran vbq_peak max vbq_dev from=200n to=600n

* figures
let amp_before_mv = pre_amp * 1e3
let amp_final_mv = fin_amp * 1e3
let dip_db = 20 * log10(dip_amp / pre_amp)
let settle_ns = (settle_t - step_t0) / 1e-9
let vbp_step_mv = vbp_peak * 1e3
let vbq_step_mv = vbq_peak * 1e3
let q_code_trim = trim_q
let f_code = trim_f
print amp_before_mv amp_final_mv dip_db
if settle_t > 550e-9
  echo "amplitude not within 0.5 dB of its final value before 550 ns, no settling time reported"
else
  print settle_ns
end
print vbp_step_mv vbq_step_mv q_code_trim f_code
.endc
.end
