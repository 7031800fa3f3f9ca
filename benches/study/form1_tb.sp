* ramvsum4q form 1 study bench: op, gain, Hn/Hp, noise per device at states 8, 23, 38 and 53
.include header.spice
.include form1_circuit.sp
.options savecurrents=0

.control
set num_threads=1
set wr_singlescale

* state table: word I, word Q, I to sum_p (1) or sum_n (0), Q likewise
let states = vector(4)
let states[0] = 8
let states[1] = 23
let states[2] = 38
let states[3] = 53
let word_i = vector(4)
let word_q = vector(4)
let sign_i = vector(4)
let sign_q = vector(4)
let word_i[0] = 24
let word_q[0] = 19
let sign_i[0] = 1
let sign_q[0] = 1
let word_i[1] = 19
let word_q[1] = 24
let sign_i[1] = 0
let sign_q[1] = 1
let word_i[2] = 24
let word_q[2] = 19
let sign_i[2] = 0
let sign_q[2] = 0
let word_i[3] = 19
let word_q[3] = 24
let sign_i[3] = 1
let sign_q[3] = 0

op
let supply = v(board)
set supply_level = $&supply
setplot const

let index = 0
while index < 4
  let k = states[index]

  * code bits behind 1 kohm
  let bits_i = word_i[index]
  let bits_q = word_q[index]
  let bit = 4
  let weight = 16
  while bit >= 0
    let level_i = floor(bits_i / weight) * $supply_level
    let level_q = floor(bits_q / weight) * $supply_level
    let bits_i = bits_i - floor(bits_i / weight) * weight
    let bits_q = bits_q - floor(bits_q / weight) * weight
    let bit_number = bit
    alter vwi$&bit_number dc = $&level_i
    alter vwq$&bit_number dc = $&level_q
    let bit = bit - 1
    let weight = weight / 2
  end

  * sign select
  if sign_i[index] > 0.5
    alter rpp_i 1
    alter rpv_i 1e12
    alter rnp_i 1e12
    alter rnv_i 1
  else
    alter rpp_i 1e12
    alter rpv_i 1
    alter rnp_i 1
    alter rnv_i 1e12
  end
  if sign_q[index] > 0.5
    alter rpp_q 1
    alter rpv_q 1e12
    alter rnp_q 1e12
    alter rnv_q 1
  else
    alter rpp_q 1e12
    alter rpv_q 1
    alter rnp_q 1
    alter rnv_q 1e12
  end

  * operating point and block currents
  op
  echo "FIG op state $&const.k"
  print v(sum_p) v(sum_n) v(sp_i) v(sn_i) v(gp_i) v(gn_i) v(sp_q) v(sn_q) v(gp_q) v(gn_q) v(xout.tail) v(xout.drn) v(xout.src) v(xout.gp) v(xout.gn) v(vbuf) v(vdd) v(vdd_buf)
  print i(vam_load_p) i(vam_load_n) i(vam_out) i(vam_dac_i) i(vam_dac_q) i(vam_bias) i(vsupply)
  print @m.xvga_i.xm1.msky130_fd_pr__nfet_01v8[id] @m.xvga_q.xm1.msky130_fd_pr__nfet_01v8[id]
  print @m.xvga_i.xm2.msky130_fd_pr__nfet_01v8[id] @m.xvga_i.xm3.msky130_fd_pr__nfet_01v8[id] @m.xvga_i.xm4.msky130_fd_pr__nfet_01v8[id]
  print @m.xvga_q.xm2.msky130_fd_pr__nfet_01v8[id] @m.xvga_q.xm3.msky130_fd_pr__nfet_01v8[id] @m.xvga_q.xm4.msky130_fd_pr__nfet_01v8[id]
  print @m.xout.xm1.msky130_fd_pr__nfet_01v8[id] @m.xout.xm2.msky130_fd_pr__nfet_01v8[id] @m.xout.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xout.xm2.msky130_fd_pr__nfet_01v8[gm]
  print @m.xout.xm4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xout.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]

  * gain and S11, emf of 1 V
  ac lin 3 2.2g 2.4g
  echo "FIG ac state $&const.k"
  print v(rfout) v(port) v(sum_p) v(sum_n)

  * injection at sum_p, then at sum_n
  alter vs acmag = 0
  alter isp acmag = 1
  ac lin 1 2.3g 2.3g
  echo "FIG inject_p state $&const.k"
  print v(rfout) v(sum_p) v(sum_n)
  alter isp acmag = 0
  alter isn acmag = 1
  ac lin 1 2.3g 2.3g
  echo "FIG inject_n state $&const.k"
  print v(rfout) v(sum_p) v(sum_n)
  alter isn acmag = 0
  alter vs acmag = 1

  * noise, one summary point so each device's share is kept
  ac lin 1 2.3g 2.3g
  echo "FIG gain state $&const.k"
  print v(rfout)
  noise v(rfout) vs lin 1 2.3g 2.3g 1
  echo "FIG noise state $&const.k"
  setplot
  print all
  echo "FIG end state $&const.k"
  setplot const
  destroy all
  let index = index + 1
end
quit
.endc
.end
