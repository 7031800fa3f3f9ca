* ramvsum4q form 1 input compression: 2.3 GHz transient at each level, states 8, 23, 38 and 53
.include header.spice
.include form1_circuit.sp
.options savecurrents=0

.control
set num_threads=1
set wr_singlescale

* state table: word I, word Q, I to sum_p (1) or sum_n (0), Q likewise
let levels = vector(10)
let levels[0] = -20
let levels[1] = -16
let levels[2] = -12
let levels[3] = -10
let levels[4] = -8
let levels[5] = -6
let levels[6] = -4
let levels[7] = -2
let levels[8] = 0
let levels[9] = 2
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

  * available power levels, emf amplitude sqrt(8 R P)
  let level_index = 0
  while level_index < 10
    let power_dbm = levels[level_index]
    let emf = sqrt(8 * 50 * 1e-3 * 10 ^ (power_dbm / 10))
    alter @vs[sin] = [ 0 $&emf 2.3e9 0 0 0 ]
    tran 6.793e-12 16.087e-9 0 6.793e-12
    set wr_vecnames
    let file_number = const.k * 100 + const.level_index
    wrdata p1db_$&file_number v(rfout)
    destroy all
    setplot const
    let level_index = level_index + 1
  end
  let index = index + 1
end
quit
.endc
.end
