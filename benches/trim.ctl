* BISQ trim search

* Expects code sources vq0..vq5 and vf0..vf3, the csparam vddc, and the pins in_p, in_n,
* out_p and out_n. Leaves the codes in trim_q and trim_f, the peak in trim_fpk, the
* signed bandwidth in trim_sbw and the bandwidth between the two Q codes that bracket the
* target in trim_q_step (0 where the search ended at code 0 or 63), all in the const plot.

* search state, made before any analysis so that it lives in the const plot
setplot const
let trim_q = 32
let trim_f = 8
let trim_fpk = 0
let trim_sbw = 0
let trim_f_bracketed = 0
let trim_phase = 0
let trim_lo = -1
let trim_hi = 16
let trim_mid = 0
let trim_fpk_lo = 0
let trim_fpk_hi = 0
let trim_pass_fpk = 0
let trim_pass_sbw = 0
let trim_q_step = 0

* Q code target and flatness edge
* The held band must stay within 28.3 to 36 MHz over the hold window. A trim lands within half
* a Q step (about 1.45 MHz) of the target, the held bandwidth then rises up to 1.4 MHz and
* falls up to 0.4 MHz, and mismatch adds up to 1.2 MHz to the rise and 0.5 MHz to the fall,
* so the target sits below the middle of the band, with about 0.7 MHz of room at each edge
* in the drift bench's budget.
* No code narrower than the flatness edge (3 dB at 890 or 910 MHz) is taken.
let trim_target = 31.3e6
let trim_floor = 28.3e6
let trim_sbw_lo = 0
let trim_sbw_hi = 0

* even phases search f at the current q, odd phases search q at the current f
* a fifth pass only applies the trimmed codes
while trim_phase < 5
  let trim_mid = floor((trim_lo + trim_hi) / 2)
  if trim_phase < 4
    if trim_phase - 2 * floor(trim_phase / 2) = 0
      let trim_f = trim_mid
    else
      let trim_q = trim_mid
    end
  end

  * apply the codes through the code sources
  let code_v = vddc * (trim_q - 2 * floor(trim_q / 2))
  alter vq0 dc = $&code_v
  let code_v = vddc * (floor(trim_q / 2) - 2 * floor(trim_q / 4))
  alter vq1 dc = $&code_v
  let code_v = vddc * (floor(trim_q / 4) - 2 * floor(trim_q / 8))
  alter vq2 dc = $&code_v
  let code_v = vddc * (floor(trim_q / 8) - 2 * floor(trim_q / 16))
  alter vq3 dc = $&code_v
  let code_v = vddc * (floor(trim_q / 16) - 2 * floor(trim_q / 32))
  alter vq4 dc = $&code_v
  let code_v = vddc * floor(trim_q / 32)
  alter vq5 dc = $&code_v
  let code_v = vddc * (trim_f - 2 * floor(trim_f / 2))
  alter vf0 dc = $&code_v
  let code_v = vddc * (floor(trim_f / 2) - 2 * floor(trim_f / 4))
  alter vf1 dc = $&code_v
  let code_v = vddc * (floor(trim_f / 4) - 2 * floor(trim_f / 8))
  alter vf2 dc = $&code_v
  let code_v = vddc * floor(trim_f / 8)
  alter vf3 dc = $&code_v
  if trim_phase > 3
    break
  end

  * measure peak and signed bandwidth; each measure starts from a failing value
  * The grid is 0.5 MHz, because on a 2 MHz grid two frequency codes often lay equally far
  * from 900 MHz and the search took the higher.
  ac lin 801 700meg 1100meg
  let s_gain = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  let s_phase = cph((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  let s_gpk = -999
  let s_fpk = 0
  let s_flo = 0
  let s_fhi = 0
  let s_pha = 0
  let s_phb = 0
  meas ac s_gpk max s_gain
  meas ac s_fpk max_at s_gain
  let s_g3 = s_gpk - 3
  meas ac s_flo when s_gain=s_g3 rise=1
  meas ac s_fhi when s_gain=s_g3 fall=1
  let s_fa = s_fpk - 4e6
  let s_fb = s_fpk + 4e6
  meas ac s_pha find s_phase at=$&s_fa
  meas ac s_phb find s_phase at=$&s_fb
  let trim_pass_fpk = s_fpk
  let trim_pass_sbw = s_fhi - s_flo
  if s_flo = 0 | s_fhi = 0
    let trim_pass_sbw = 0
  end
  if s_phb > s_pha
    let trim_pass_sbw = -trim_pass_sbw
  end
  destroy all

  * narrow the bracket
  if trim_phase - 2 * floor(trim_phase / 2) = 0
    if trim_pass_fpk > 900e6
      let trim_lo = trim_mid
      let trim_fpk_lo = trim_pass_fpk
      let trim_fpk = trim_pass_fpk
    else
      let trim_hi = trim_mid
      let trim_fpk_hi = trim_pass_fpk
    end
  else
    if trim_pass_sbw >= trim_target
      let trim_lo = trim_mid
      let trim_sbw_lo = trim_pass_sbw
    else
      let trim_hi = trim_mid
      let trim_sbw_hi = trim_pass_sbw
    end
  end

  * close a phase once the bracket is one code wide
  if trim_hi - trim_lo <= 1
    if trim_phase - 2 * floor(trim_phase / 2) = 0
      let trim_f_bracketed = 1
      if trim_lo < 0
        let trim_f = 0
        let trim_f_bracketed = 0
      else
        if trim_hi > 15
          let trim_f = 15
          let trim_f_bracketed = 0
        else
          let trim_f = trim_hi
          if abs(trim_fpk_lo - 900e6) < abs(trim_fpk_hi - 900e6)
            let trim_f = trim_lo
          end
        end
      end
      let trim_lo = 0
      let trim_hi = 64
    else
      * keep the nearer of the two codes about the target, never one below the flatness edge
      let trim_q = trim_lo
      let trim_sbw = trim_sbw_lo
      let trim_q_step = 0
      if trim_lo > 0 & trim_hi < 64
        let trim_q_step = trim_sbw_lo - trim_sbw_hi
      end
      if trim_hi < 64 & trim_sbw_hi >= trim_floor
        if abs(trim_sbw_hi - trim_target) < abs(trim_sbw_lo - trim_target)
          let trim_q = trim_hi
          let trim_sbw = trim_sbw_hi
        end
      end
      if trim_hi > 63
        echo "note: the Q search stopped at code 63, the end of its range"
      end
      let trim_lo = -1
      let trim_hi = 16
      let trim_sbw_lo = 0
      let trim_sbw_hi = 0
    end
    let trim_phase = trim_phase + 1
  end
end

setplot const
