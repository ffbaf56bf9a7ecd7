* BISQ AM noise of the array tail bias

.include bisq_netlist.spice
.include bisq_fixture.spice
vin src 0 dc 0 ac 1
vcm src_cm 0 0

* select the sparse solver, because KLU does not run .noise in this ngspice build
.options sparse

* unit tail replica: one tail finger on vbq, drain on the tail of the lowest cell that is on
ereplica_g replica_g 0 xdut.vbq 0 1
breplica_d replica_d 0 v = v(q0) > {vdd / 2} ? v(xdut.xcore.xcell0_tail) :
+ v(q1) > {vdd / 2} ? v(xdut.xcore.xcell1_tail) : v(q2) > {vdd / 2} ? v(xdut.xcore.xcell2_tail) :
+ v(q3) > {vdd / 2} ? v(xdut.xcore.xcell3_tail) : v(q4) > {vdd / 2} ? v(xdut.xcore.xcell4_tail) :
+ v(xdut.xcore.xcell5_tail)
xreplica replica_d replica_g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* small current into the vbt diode, which moves the tail current by a known fraction
iinject vdd xdut.vbt dc 0

* name the noise vectors too, because .noise aborts when a .save list leaves them out
.save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.vbq)
+ @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtailbias.xm12.msky130_fd_pr__nfet_01v8[id]
+ @m.xreplica.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xreplica.msky130_fd_pr__pfet_01v8_lvt[id]
+ onoise_spectrum inoise_spectrum onoise_total inoise_total

.control
.include trim.ctl

* bias and gain at the trimmed codes
* Each analysis makes a plot of its own, so the figures are made in the const plot first.
setplot const
let am_sink0 = 0
let am_sink1 = 0
let am_inject = 0
let am_gain0 = 0
let am_gain1 = 0
let tail_gm_over_id = 0
let tail_noise_rms_ppm = 0
let tail_noise_100k_ppm = 0
let am_f100k = 0
op
let const.am_sink0 = @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[id]
let const.am_inject = 0.01 * @m.xdut.xtailbias.xm12.msky130_fd_pr__nfet_01v8[id]
let const.tail_gm_over_id = abs(@m.xreplica.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xreplica.msky130_fd_pr__pfet_01v8_lvt[id])
ac lin 1 900meg 900meg
let const.am_gain0 = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))

* same with 1 % more current in the vbt diode
setplot const
alter iinject dc = $&am_inject
op
let const.am_sink1 = @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[id]
ac lin 1 900meg 900meg
let const.am_gain1 = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
alter iinject dc = 0

* gain's sensitivity to the tail current
setplot const
let sink_step_pct = 100 * (am_sink1 - am_sink0) / am_sink0
let gain_step_pct = 100 * (am_gain1 - am_gain0) / am_gain0
let am_sensitivity = gain_step_pct / sink_step_pct
* An "Error:" line voids the run, so a step too small to read fails the bench.
if sink_step_pct < 0.1
  echo "Error: the injected current moved the sink by only $&sink_step_pct %, so no sensitivity is read"
end

* tail noise from 1 kHz to 1 MHz, 10 points a decade, so point 20 lies at 100 kHz
* The analysis leaves the integrated noise as the current plot and the spectrum just before it.
noise v(xdut.vbq, vdd) vin dec 10 1k 1meg
let const.tail_noise_rms_ppm = onoise_total * const.tail_gm_over_id * 1e6
setplot previous
let const.am_f100k = frequency[20]
let const.tail_noise_100k_ppm = onoise_spectrum[20] * const.tail_gm_over_id * 1e6
* AM sidebands against the carrier
* am_noise_dbc is the power of the AM sidebands relative to the carrier from modulation at
* offsets from 1 kHz to 1 MHz, flicker included, 10 log10(S^2 x integral of n^2 / 2), with n
* the relative tail current noise (noise on vbq times a unit tail's gm/Id) and S the relative
* change of the 900 MHz gain over the relative change of the tail current. .noise has no
* carrier, so no other bench sees this modulation.
setplot const
let am_noise_dbc = 10 * log10(am_sensitivity^2 * (tail_noise_rms_ppm * 1e-6)^2 / 2)

echo trimmed codes q $&trim_q f $&trim_f
echo noise density taken at $&am_f100k Hz
print tail_gm_over_id sink_step_pct gain_step_pct am_sensitivity
print tail_noise_100k_ppm tail_noise_rms_ppm am_noise_dbc
.endc
.end
