front end: coil, quad_rc and both vga, steered by dac5 and bias, into sum_load and buffer

* supply
Vdd vdd 0 {vdd}

* references through 1 Mohm source resistance
Iibias vdd ibias 100u
Ribias vdd ibias 1meg
Iidac vdd idac 20u
Ridac vdd idac 1meg
xbias ibias idac vbg vbuf iunit_i iunit_q vdd 0 bias

* 50 ohm port and the off-chip coil, Q = 10 at 2.3 GHz
.param lcoil = 5.5n
.param rcoil = {2 * 3.14159265 * 2.3e9 * lcoil / 10}
Vsig sig 0 dc 0 ac 1
Rsig sig port 50 noisy=0
Lcoil port coil {lcoil}
Rcoil coil rfin {rcoil}

* quadrature network into both VGAs
xquad rfin outi outq 0 quad_rc
xvgai outi vbg sum_i vdd sp_i sn_i 0 vga
xvgaq outq vbg sum_q vdd sp_q sn_q 0 vga

* output current of each VGA
Vsum_i sum sum_i 0
Vsum_q sum sum_q 0

* code bits through 1 kohm
Vbi4 bi4s 0 0
Vbi3 bi3s 0 0
Vbi2 bi2s 0 0
Vbi1 bi1s 0 0
Vbi0 bi0s 0 0
Rbi4 bi4s bi4 1k
Rbi3 bi3s bi3 1k
Rbi2 bi2s bi2 1k
Rbi1 bi1s bi1 1k
Rbi0 bi0s bi0 1k
xdaci bi4 bi3 bi2 bi1 bi0 iunit_i sp_i sn_i vdd 0 dac5
Vbq4 bq4s 0 0
Vbq3 bq3s 0 0
Vbq2 bq2s 0 0
Vbq1 bq1s 0 0
Vbq0 bq0s 0 0
Rbq4 bq4s bq4 1k
Rbq3 bq3s bq3 1k
Rbq2 bq2s bq2 1k
Rbq1 bq1s bq1 1k
Rbq0 bq0s bq0 1k
xdacq bq4 bq3 bq2 bq1 bq0 iunit_q sp_q sn_q vdd 0 dac5

* summing load and buffer into the 50 ohm port
xload vdd sum 0 sum_load
xbuf sum rfout vbuf vdd 0 buffer
Rport rfout 0 50 noisy=0

.control
set num_threads=1
option noinit

* word pairs (wi, wq): 0 (31,0), 1 (0,31), 2 (16,16), 3 (31,31), 4 (0,0)
let word_i = vector(5)
let word_q = vector(5)
compose word_i values 31 0 16 31 0
compose word_q values 0 31 16 31 0
let pairs = 5
let sentinel = 1e30
let s21_re = sentinel * unitvec(pairs)
let s21_im = sentinel * unitvec(pairs)
let gate_i_re = sentinel * unitvec(pairs)
let gate_i_im = sentinel * unitvec(pairs)
let gate_q_re = sentinel * unitvec(pairs)
let gate_q_im = sentinel * unitvec(pairs)
let s11_worst = sentinel * unitvec(pairs)
let out_i_re = sentinel * unitvec(pairs)
let out_i_im = sentinel * unitvec(pairs)
let out_q_re = sentinel * unitvec(pairs)
let out_q_im = sentinel * unitvec(pairs)
let cs_i_ma = sentinel * unitvec(pairs)
let cs_q_ma = sentinel * unitvec(pairs)
let cs_margin = sentinel * unitvec(pairs)
let steer_margin = sentinel * unitvec(pairs)
let sum_v = sentinel * unitvec(pairs)

op
setplot const
let supply = op1.vdd
destroy all

let k = 0
while k < pairs
  let wi = const.word_i[k]
  let wq = const.word_q[k]
  alter vbi4 dc = $&supply * (floor(wi / 16) - 2 * floor(wi / 32))
  alter vbi3 dc = $&supply * (floor(wi / 8) - 2 * floor(wi / 16))
  alter vbi2 dc = $&supply * (floor(wi / 4) - 2 * floor(wi / 8))
  alter vbi1 dc = $&supply * (floor(wi / 2) - 2 * floor(wi / 4))
  alter vbi0 dc = $&supply * (wi - 2 * floor(wi / 2))
  alter vbq4 dc = $&supply * (floor(wq / 16) - 2 * floor(wq / 32))
  alter vbq3 dc = $&supply * (floor(wq / 8) - 2 * floor(wq / 16))
  alter vbq2 dc = $&supply * (floor(wq / 4) - 2 * floor(wq / 8))
  alter vbq1 dc = $&supply * (floor(wq / 2) - 2 * floor(wq / 4))
  alter vbq0 dc = $&supply * (wq - 2 * floor(wq / 2))

  op
  let const.cs_i_ma[k] = 1000 * @m.xvgai.xm1.msky130_fd_pr__nfet_01v8[id]
  let const.cs_q_ma[k] = 1000 * @m.xvgaq.xm1.msky130_fd_pr__nfet_01v8[id]
  let margin_i = v(xvgai.tail) - @m.xvgai.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_q = v(xvgaq.tail) - @m.xvgaq.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let const.cs_margin[k] = min(margin_i, margin_q)
  let steer_i = v(sum) - v(xvgai.tail) - @m.xvgai.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let steer_q = v(sum) - v(xvgaq.tail) - @m.xvgaq.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let const.steer_margin[k] = min(steer_i, steer_q)
  let const.sum_v[k] = v(sum)

  ac lin 11 2.2g 2.4g
  let s11 = 2 * v(port) - 1
  let const.s11_worst[k] = vecmax(db(s11))
  let const.s21_re[k] = real(2 * v(rfout)[5])
  let const.s21_im[k] = imag(2 * v(rfout)[5])
  let const.gate_i_re[k] = real(2 * v(xvgai.gate)[5])
  let const.gate_i_im[k] = imag(2 * v(xvgai.gate)[5])
  let const.gate_q_re[k] = real(2 * v(xvgaq.gate)[5])
  let const.gate_q_im[k] = imag(2 * v(xvgaq.gate)[5])
  let const.out_i_re[k] = real(i(vsum_i)[5])
  let const.out_i_im[k] = imag(i(vsum_i)[5])
  let const.out_q_re[k] = real(i(vsum_q)[5])
  let const.out_q_im[k] = imag(i(vsum_q)[5])
  setplot const
  destroy all
  let k = k + 1
end
setplot const

* every pair must have solved
if vecmax(s21_re) > 1e29 or vecmax(gate_q_im) > 1e29 or vecmax(s11_worst) > 1e29
  echo "frontend_tb: a word pair failed to solve"
  quit 1
end

* figures at 2.3 GHz
let s21 = s21_re + sqrt(-1) * s21_im
let gate_i = gate_i_re + sqrt(-1) * gate_i_im
let gate_q = gate_q_re + sqrt(-1) * gate_q_im
let angle = 180 / pi * cph(gate_q / gate_i)
let iq_angle_deg = angle[4]
let iq_angle_move_deg = vecmax(angle) - vecmin(angle)
let gate_ratio_db = db(gate_q[4] / gate_i[4])
let gate_i_db = db(gate_i[4])
let gate_q_db = db(gate_q[4])
let s11_max_db = vecmax(s11_worst)
let s21_i_db = db(s21[0])
let s21_q_db = db(s21[1])
let s21_mid_db = db(s21[2])
let s21_both_db = db(s21[3])
let iq_span_deg = 180 / pi * cph(s21[1] / s21[0])
let isolation_i_db = db(s21[0] / s21[4])
let isolation_q_db = db(s21[1] / s21[4])
let out_i = out_i_re + sqrt(-1) * out_i_im
let out_q = out_q_re + sqrt(-1) * out_q_im
let vga_off_i_db = db(out_i[0] / out_i[4])
let vga_off_q_db = db(out_q[1] / out_q[4])
let cs_current_ma = min(vecmin(cs_i_ma), vecmin(cs_q_ma))
let cs_margin_v = vecmin(cs_margin)
let steer_margin_v = vecmin(steer_margin)
let sum_min_v = vecmin(sum_v)
echo "iq_angle_deg = $&iq_angle_deg"
echo "iq_angle_move_deg = $&iq_angle_move_deg"
echo "gate_ratio_db = $&gate_ratio_db"
echo "gate_i_db = $&gate_i_db"
echo "gate_q_db = $&gate_q_db"
echo "s11_max_db = $&s11_max_db"
echo "s21_i_db = $&s21_i_db"
echo "s21_q_db = $&s21_q_db"
echo "s21_mid_db = $&s21_mid_db"
echo "s21_both_db = $&s21_both_db"
echo "iq_span_deg = $&iq_span_deg"
echo "isolation_i_db = $&isolation_i_db"
echo "isolation_q_db = $&isolation_q_db"
echo "vga_off_i_db = $&vga_off_i_db"
echo "vga_off_q_db = $&vga_off_q_db"
echo "cs_current_ma = $&cs_current_ma"
echo "cs_margin_v = $&cs_margin_v"
echo "steer_margin_v = $&steer_margin_v"
echo "sum_min_v = $&sum_min_v"
let k = 0
while k < pairs
  let wi = word_i[k]
  let wq = word_q[k]
  let a = angle[k]
  let g = db(s21[k])
  let r = s11_worst[k]
  let ci = cs_i_ma[k]
  let cq = cs_q_ma[k]
  echo "pair $&wi $&wq: angle $&a s21_db $&g s11_db $&r cs_ma $&ci $&cq"
  let k = k + 1
end

* noise figure at (24,24), near state 8 at the end states' gain. The source and port
* resistors are noiseless, and the source's share is taken at 290 K.
alter vbi4 dc = $&supply
alter vbi3 dc = $&supply
alter vbi2 dc = 0
alter vbi1 dc = 0
alter vbi0 dc = 0
alter vbq4 dc = $&supply
alter vbq3 dc = $&supply
alter vbq2 dc = 0
alter vbq1 dc = 0
alter vbq0 dc = 0
op
ac lin 1 2.3g 2.3g
let gain_mid = abs(v(rfout))
set gain_mid = $&gain_mid
setplot const
let gain_mid = $gain_mid
noise v(rfout) vsig lin 1 2.3g 2.3g
let n_added = noise1.onoise_spectrum^2
let n_source = gain_mid^2 * 4 * boltz * 290 * 50
let nf_24_db = 10 * log10(1 + n_added / n_source)
let s21_24_db = db(2 * gain_mid)
echo "s21_24_db = $&s21_24_db"
echo "nf_24_db = $&nf_24_db"
quit 0
.endc
.end
