dac5 steering one VGA: 32 words at 2.3 GHz and a full-scale step of the output phase

* supply, with the DAC under test sensed
Vdd vdd 0 {vdd}
Vsdac vdd vdd_dac 0

* references from the supply through 1 Mohm
Iibias vdd ibias 100u
Ribias vdd ibias 1meg
Iidac vdd idac 20u
Ridac vdd idac 1meg
xbias ibias idac vbg vbuf iunit_i iunit_q vdd 0 bias

* I code bits: a DC level for the word sweep plus a full-scale pulse for the step, through 1 kohm
Vb4 b4d 0 0
Vb3 b3d 0 0
Vb2 b2d 0 0
Vb1 b1d 0 0
Vb0 b0d 0 0
Vp4 b4s b4d pwl(0 0 20n 0 20.2n {vdd} 100n {vdd} 100.2n 0 220n 0 220.2n {vdd} 460n {vdd} 460.2n 0)
Vp3 b3s b3d pwl(0 0 20n 0 20.2n {vdd} 100n {vdd} 100.2n 0 220n 0 220.2n {vdd} 460n {vdd} 460.2n 0)
Vp2 b2s b2d pwl(0 0 20n 0 20.2n {vdd} 100n {vdd} 100.2n 0 220n 0 220.2n {vdd} 460n {vdd} 460.2n 0)
Vp1 b1s b1d pwl(0 0 20n 0 20.2n {vdd} 100n {vdd} 100.2n 0 220n 0 220.2n {vdd} 460n {vdd} 460.2n 0)
Vp0 b0s b0d pwl(0 0 20n 0 20.2n {vdd} 100n {vdd} 100.2n 0 220n 0 220.2n {vdd} 460n {vdd} 460.2n 0)
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
xdaci b4 b3 b2 b1 b0 iunit_i sp sn vdd_dac 0 dac5

* Q DAC, one level on all five bits: 0 for the sweep, full scale for the step
Vq qd 0 0
Rq4 qd q4 1k
Rq3 qd q3 1k
Rq2 qd q2 1k
Rq1 qd q1 1k
Rq0 qd q0 1k
xdacq q4 q3 q2 q1 q0 iunit_q spq snq vdd 0 dac5

* two 50 ohm sources, Q leading I by 90 degrees in the transient
Vsigi sigi 0 dc 0 ac 1 sin(0 20m 2.3g 0 0 0)
Rsigi sigi ini 50
Vsigq sigq 0 dc 0 ac 0 sin(0 20m 2.3g 0 0 90)
Rsigq sigq inq 50
xvgai ini vbg outi dumpi sp sn 0 vga
xvgaq inq vbg sum vdd spq snq 0 vga
Vsout sum outi 0
Vsdump vdd dumpi 0

* summing load and buffer into a 50 ohm port
xload vdd sum 0 sum_load
xbuf sum rfout vbuf vdd 0 buffer
Rport rfout 0 50

.control
set num_threads=1

* per-word results live in the const plot, which every analysis plot can see
setplot const
let words = 32
let supply = 0
let sentinel = 1e30
let s21_mag = sentinel * unitvec(words)
let s21_deg = sentinel * unitvec(words)
let i_out = sentinel * unitvec(words)
let i_dump = sentinel * unitvec(words)
let v_spsn = sentinel * unitvec(words)
let v_cm = sentinel * unitvec(words)
let i_dac = sentinel * unitvec(words)
let cs_margin = sentinel * unitvec(words)
let steer_margin = sentinel * unitvec(words)

* bit level from the corner supply
op
let supply[0] = v(vdd)
destroy all

* word sweep, Q DAC at word 0
let w = 0
while w < words
  let level4 = supply * floor(w / 16)
  let level3 = supply * (floor(w / 8) - 2 * floor(w / 16))
  let level2 = supply * (floor(w / 4) - 2 * floor(w / 8))
  let level1 = supply * (floor(w / 2) - 2 * floor(w / 4))
  let level0 = supply * (w - 2 * floor(w / 2))
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  op
  let i_out[w] = i(vsout)
  let i_dump[w] = i(vsdump)
  let v_spsn[w] = v(sp) - v(sn)
  let v_cm[w] = (v(sp) + v(sn)) / 2
  let i_dac[w] = i(vsdac)
  * the bias diode is one finger of the CS at the same gate voltage, so its vdsat stands for the CS
  let cs_margin[w] = v(xvgai.tail) - @m.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let steer_margin[w] = v(sum) - v(xvgai.tail) - @m.xvgai.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  destroy all
  ac lin 1 2.3g 2.3g
  let s21 = 2 * v(rfout)
  let s21_mag[w] = abs(s21)
  let s21_deg[w] = cph(s21) * 180 / pi
  destroy all
  let w = w + 1
end

* every word must have solved, and the code must have reached sp and sn
if vecmax(s21_mag) > 1e29 or vecmax(cs_margin) > 1e29 or vecmax(i_dac) > 1e29
  echo "dac5_tb: a word failed to solve"
  quit 1
end
if v_spsn[31] - v_spsn[0] < 0.5
  echo "dac5_tb: code bits not applied"
  quit 1
end

let s21_w31_db = 20 * log10(s21_mag[31])
let s21_w0_db = 20 * log10(s21_mag[0])
let isolation_db = s21_w31_db - s21_w0_db
let steer_w31_pct = 100 * i_out[31] / (i_out[31] + i_dump[31])
let steer_w0_pct = 100 * i_out[0] / (i_out[0] + i_dump[0])
let dac_supply_ua = 1e6 * vecmax(i_dac)
let spsn_w0_v = v_spsn[0]
let spsn_w31_v = v_spsn[31]
let cm_min_v = vecmin(v_cm)
let cs_headroom_v = vecmin(cs_margin)
let steer_sat_margin_v = vecmin(steer_margin)
let nonmonotonic = 0
let w = 1
while w < words
  if s21_mag[w] <= s21_mag[w - 1]
    let nonmonotonic = nonmonotonic + 1
  end
  let w = w + 1
end
echo "s21_w31_db = $&s21_w31_db"
echo "s21_w0_db = $&s21_w0_db"
echo "isolation_db = $&isolation_db"
echo "steer_w31_pct = $&steer_w31_pct"
echo "steer_w0_pct = $&steer_w0_pct"
echo "dac_supply_ua = $&dac_supply_ua"
echo "spsn_w0_v = $&spsn_w0_v"
echo "spsn_w31_v = $&spsn_w31_v"
echo "cm_min_v = $&cm_min_v"
echo "cs_headroom_v = $&cs_headroom_v"
echo "steer_sat_margin_v = $&steer_sat_margin_v"
echo "s21_nonmonotonic_steps = $&nonmonotonic"

* per-word table
let w = 0
while w < words
  let mag_db = 20 * log10(s21_mag[w])
  let phase = s21_deg[w]
  let spsn = v_spsn[w]
  let out_ma = 1000 * i_out[w]
  echo "word $&w: s21 $&mag_db dB $&phase deg, sp-sn $&spsn V, out $&out_ma mA"
  let w = w + 1
end

* full-scale I step 0 to 31 at 20 ns and back at 100 ns, Q held at word 31, then the same pair again at
* 220 and 460 ns. The carrier starts at 0 and leaves a DC offset on the VGA gates that decays with their
* bias resistor and coupling capacitor (about 35 ns), so the first pair is read with that tail in it and
* the second pair shows the DAC step alone. The second pair holds each code 240 ns, about seven of those
* time constants, and is judged against the phase at the end of each hold.
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vq dc = $&supply
* Trapezoidal steps equal to the output step fail with "timestep too small", and gear is five times
* slower, so the step is held under 5 ps and the output grid set to 100 points a carrier cycle.
save rfout
tran 4.3478p 710n 0 5p

* single-bin DFT of rfout over a sliding window of 4 carrier cycles: the running integrals are taken
* on the simulator's own time points, then put on the uniform grid where the window is 400 points
let phase_arg = 2 * pi * 2.3e9 * time
let x_cos = integ(v(rfout) * cos(phase_arg))
let x_sin = integ(v(rfout) * sin(phase_arg))
linearize x_cos x_sin
let window = 400
let last = length(x_cos) - 1
let head = last - window
let re_part = x_cos[$&window, $&last] - x_cos[0, $&head]
let im_part = x_sin[$&window, $&last] - x_sin[0, $&head]
let t_end = time[$&window, $&last]
let out_deg = 180 / pi * cph(re_part - j(im_part))

* final phase of each state from 8 ns before its next edge; the last window's worth of the record
* is left out because its sliding sums run past the end of the grid
let before = (t_end gt 10n) * (t_end lt 18n)
let high = (t_end gt 91n) * (t_end lt 99n)
let low = (t_end gt 168n) * (t_end lt 176n)
let phase_before = mean(before * out_deg) / mean(before)
let phase_high = mean(high * out_deg) / mean(high)
let phase_low = mean(low * out_deg) / mean(low)
let phase_step_deg = phase_high - phase_before

* settled when the phase stays inside 0.1 degree of its final value; the 1.7 ns window counts against us
let after_up = (t_end gt 20n) * (t_end lt 99n)
let after_down = (t_end gt 100n) * (t_end lt 176n)
let outside_up = after_up * (abs(out_deg - phase_high) gt 0.1)
let outside_down = after_down * (abs(out_deg - phase_low) gt 0.1)
let settle_up_ns = 1e9 * (vecmax(outside_up * t_end) - 20n)
let settle_down_ns = 1e9 * (vecmax(outside_down * t_end) - 100n)
let settle_ns = settle_up_ns
if settle_down_ns > settle_up_ns
  let settle_ns = settle_down_ns
end

* a step that never reached the output leaves the phase where it was
if abs(phase_step_deg) < 20 or settle_up_ns < 0 or settle_down_ns < 0
  echo "dac5_tb: the code step did not move the output phase"
  quit 1
end
echo "phase_step_deg = $&phase_step_deg"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"

* second pair, with the carrier on for 200 ns
let before_warm = (t_end gt 210n) * (t_end lt 218n)
let high_warm = (t_end gt 451n) * (t_end lt 459n)
let low_warm = (t_end gt 698n) * (t_end lt 706n)
let phase_before_warm = mean(before_warm * out_deg) / mean(before_warm)
let phase_high_warm = mean(high_warm * out_deg) / mean(high_warm)
let phase_low_warm = mean(low_warm * out_deg) / mean(low_warm)
let after_up_warm = (t_end gt 220n) * (t_end lt 459n)
let after_down_warm = (t_end gt 460n) * (t_end lt 706n)
let outside_up_warm = after_up_warm * (abs(out_deg - phase_high_warm) gt 0.1)
let outside_down_warm = after_down_warm * (abs(out_deg - phase_low_warm) gt 0.1)
let settle_up_warm_ns = 1e9 * (vecmax(outside_up_warm * t_end) - 220n)
let settle_down_warm_ns = 1e9 * (vecmax(outside_down_warm * t_end) - 460n)
* how far the phase 71 to 79 ns after each step still is from the end of its hold
let early_up = (t_end gt 291n) * (t_end lt 299n)
let early_down = (t_end gt 531n) * (t_end lt 539n)
let late_drift_up_deg = mean(early_up * out_deg) / mean(early_up) - phase_high_warm
let late_drift_down_deg = mean(early_down * out_deg) / mean(early_down) - phase_low_warm
let settle_warm_ns = settle_up_warm_ns
if settle_down_warm_ns > settle_up_warm_ns
  let settle_warm_ns = settle_down_warm_ns
end
let carrier_drift_deg = phase_before_warm - phase_before
if abs(phase_high_warm - phase_before_warm) < 20 or settle_up_warm_ns < 0 or settle_down_warm_ns < 0
  echo "dac5_tb: the second code step did not move the output phase"
  quit 1
end
echo "carrier_drift_deg = $&carrier_drift_deg"
echo "settle_up_warm_ns = $&settle_up_warm_ns"
echo "settle_down_warm_ns = $&settle_down_warm_ns"
echo "settle_warm_ns = $&settle_warm_ns"
echo "late_drift_up_deg = $&late_drift_up_deg"
echo "late_drift_down_deg = $&late_drift_down_deg"
quit 0
.endc
.end
