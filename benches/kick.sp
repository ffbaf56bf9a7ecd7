* BISQ kick bench

.include bisq_netlist.spice
.include bisq_fixture.spice

* select KLU, which ran the transients of this circuit about 1.5 times as fast as the sparse solver
.options klu
vin src 0 dc 0 ac 1 pwl(0 0 1n 0)
vcm src_cm 0 dc 0 pulse(0 0 1n 100p 100p 18.9n 1 1)
.save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n)

.control
.include trim.ctl

* set the kick level, -30 dBm available from the 200 ohm source, near the compression point at tt
setplot const
let kick_emf = sqrt(8 * 200 * 1e-3 * 10^(-30 / 10))

* Amplitudes below 1e-12 V count as 1e-12 V, so that a decay into the solver's noise gives a finite figure.
let kick_floor = 1e-12

* build an 18-cycle 900 MHz burst, 20 ns long
* ngspice's SIN source has no cycle count, so the burst is a PWL that is exactly zero after 20 ns.
let kick_points = 18 * 48
let kick_wave = vector(2 * kick_points + 2)
let point = 0
while point < kick_points
  let kick_wave[2 * point] = point / (48 * 900e6)
  let kick_wave[2 * point + 1] = kick_emf * sin(2 * pi * point / 48)
  let point = point + 1
end
let kick_wave[2 * kick_points] = 20e-9
let kick_wave[2 * kick_points + 1] = 0

* hold the results across analyses
let swing_trimmed = 0
let residue_trimmed = 0
let swing_above = 0
let residue_above = 0
let swing_common = 0
let residue_common = 0
let swing_reset = 0
let residue_reset = 0

* kick differentially at the trimmed codes
* The two 1 us runs take 40 ps steps, 28 a cycle at 900 MHz, which keep the ring's decay and
* cut the bench's time by about a third. The same-sign runs keep 25 ps for the common mode's
* resonance at 2.3 to 4.5 GHz.
* Each measure starts from a value that fails the row, because a failed measure keeps its old value.
* The amplitude is half the peak-to-peak, so that an output offset under mismatch is not read as ringing.
alter vin pwl = kick_wave
tran 40p 1020n 0 40p
let out_diff = v(out_p) - v(out_n)
let k_trim_kick = 0
let k_trim_end = 1
meas tran k_trim_kick pp out_diff from=17n to=20n
meas tran k_trim_end pp out_diff from=1010n to=1020n
let swing_trimmed = k_trim_kick / 2
let residue_trimmed = k_trim_end / 2
destroy all

* set the Q code one above the trim
let kick_q = min(trim_q + 1, 63)
foreach bit 0 1 2 3 4 5
  let code_v = vddc * (floor(kick_q / 2^$bit) - 2 * floor(kick_q / 2^($bit + 1)))
  alter vq$bit dc = $&code_v
end

* kick differentially one code above
tran 40p 1020n 0 40p
let out_diff = v(out_p) - v(out_n)
let k_above_kick = 0
let k_above_end = 1
meas tran k_above_kick pp out_diff from=17n to=20n
meas tran k_above_end pp out_diff from=1010n to=1020n
let swing_above = k_above_kick / 2
let residue_above = k_above_end / 2
destroy all

* step the common mode at the trimmed codes
* A step with 100 ps edges rings the common mode near 2.3 GHz, where a 900 MHz burst shows mostly its own forced response.
foreach bit 0 1 2 3 4 5
  let code_v = vddc * (floor(trim_q / 2^$bit) - 2 * floor(trim_q / 2^($bit + 1)))
  alter vq$bit dc = $&code_v
end
alter vin pwl = [ 0 0 1n 0 ]
alter @vcm[pulse] = [ 0 $&kick_emf 1n 100p 100p 18.9n 1 1 ]
tran 25p 320n 0 25p
let tank_common = (v(xdut.tank_p) + v(xdut.tank_n)) / 2
let k_common_kick = 0
let k_common_end = 1
meas tran k_common_kick pp tank_common from=20.1n to=22.1n
meas tran k_common_end pp tank_common from=315n to=320n
let swing_common = k_common_kick
let residue_common = k_common_end
destroy all

* step the common mode at Q code 0, the reset state
foreach bit 0 1 2 3 4 5
  alter vq$bit dc = 0
end
tran 25p 320n 0 25p
let tank_common = (v(xdut.tank_p) + v(xdut.tank_n)) / 2
let k_reset_kick = 0
let k_reset_end = 1
meas tran k_reset_kick pp tank_common from=20.1n to=22.1n
meas tran k_reset_end pp tank_common from=315n to=320n
let swing_reset = k_reset_kick
let residue_reset = k_reset_end
destroy all

* print the figures
setplot const
let decay_trimmed_db = db(max(swing_trimmed, kick_floor) / max(residue_trimmed, kick_floor))
let decay_above_db = db(max(swing_above, kick_floor) / max(residue_above, kick_floor))
let decay_common_db = db(max(swing_common, kick_floor) / max(residue_common, kick_floor))
let decay_common_reset_db = db(max(swing_reset, kick_floor) / max(residue_reset, kick_floor))
let q_code = trim_q
let f_code = trim_f
print decay_trimmed_db decay_above_db decay_common_db decay_common_reset_db q_code f_code
.endc
.end
