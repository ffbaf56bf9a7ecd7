* BISQ shifter bench

.include bisq_netlist.spice
.include bisq_fixture.spice
vin src 0 dc 0 ac 1
vcm src_cm 0 0
.save v(in_p) v(in_n) v(out_p) v(out_n)
.save v(xdut.tank_p) v(xdut.tank_n) v(xdut.ls_p) v(xdut.ls_n)

.control
.include trim.ctl

* shifter transfer at the trimmed codes, 100 MHz to 20 GHz
ac dec 200 100meg 20g
let sh_ratio = (v(xdut.ls_p) - v(xdut.ls_n)) / (v(xdut.tank_p) - v(xdut.tank_n))
let sh_mag_db = db(sh_ratio)
let sh_phase_deg = cph(sh_ratio) * 180 / pi
* start the phase at -999 deg, so that a failed measure fails the lag row
let sh_ph900 = -999
let sh_db900 = -999
let sh_db100 = -999
meas ac sh_ph900 find sh_phase_deg at=900meg
meas ac sh_db900 find sh_mag_db at=900meg
meas ac sh_db100 find sh_mag_db at=100meg

* pole, only when the sweep reaches 3 dB below the 100 MHz value
let sh_db3 = sh_db100 - 3
let sh_reached = 0
if vecmin(sh_mag_db) < sh_db3
  let sh_reached = 1
end
let sh_fpole = 0
if sh_reached = 1
  meas ac sh_fpole when sh_mag_db=sh_db3 fall=1
end

* figures
let lag_deg = -sh_ph900
let shifter_gain = 10 ^ (sh_db900 / 20)
let pole_ghz = sh_fpole / 1e9
let q_code = trim_q
let f_code = trim_f
print lag_deg shifter_gain q_code f_code
if sh_reached = 1
  print pole_ghz
else
  echo "shifter ratio stays within 3 dB of its 100 MHz value up to 20 GHz, no pole reported"
end
.endc
.end
