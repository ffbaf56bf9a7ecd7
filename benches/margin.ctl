* BISQ search for the first growing Q code

* Expects margin_lo (a code that decays, or -1) and margin_hi (a code that grows, or 64) in
* the const plot, with the frequency code already applied. Leaves the first growing code
* in q_unstable, or 64 where no code up to 63 grows.
* The phase rises through the peak of a growing resonance and falls through a decaying one,
* and that sign holds where the bandwidth is too narrow for the grid.

setplot const
let margin_mid = margin_lo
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
