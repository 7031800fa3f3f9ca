buffer from a 57 ohm source at sum's DC level into the 50 ohm port, on its own package leads

* board supply, and the buffer's pads through their bond wires
Vsupply vsup 0 {vdd}
Vmbuf vsup vsup_buf 0
Lvdd_buf vsup_buf vdd_buf_lead 1n
Rvdd_buf vdd_buf_lead vdd_buf 0.1
Lvss_buf vss_buf vss_buf_lead 0.25n
Rvss_buf vss_buf_lead 0 0.03

* vbuf from the bias block, its references fed from the supply through 1 Mohm
Iibias vsup ibias 100u
Ribias vsup ibias 1meg
Iidac vsup idac 20u
Ridac vsup idac 1meg
xbias ibias idac vbg vbuf iunit_i iunit_q vsup 0 bias
Rq_i iunit_i 0 10k
Rq_q iunit_q 0 10k

* sum: the summer's output as a 57 ohm source, 0.55 V under the supply (1.25 V at tt, inside the 1.10 to 1.80 V that words (31,31) and (0,0) give)
Vemf emf 0 dc {vdd - 0.55} ac 1
Rsum emf sum 57

* the buffer into the 50 ohm output port, with a test current into out for S22
xbuf sum out vbuf vdd_buf vss_buf buffer
Rport out 0 50
Iout 0 out dc 0 ac 0

.control
set num_threads=1
save all

* results in the const plot; an analysis that fails to solve leaves its sentinel
setplot const
let sentinel = 1e30
let result = sentinel * unitvec(5)

op
let result[0] = 1000 * i(vmbuf)
let result[1] = v(xbuf.src)
let result[2] = v(sum)
destroy all

* gain |v(out) / v(emf)| at 2.3 GHz
ac lin 1 2.3g 2.3g
let result[3] = db(v(out))
destroy all

* S22 into 50 ohm: a 1 A Norton source beside the 50 ohm port gives S22 = v(out) / 25 - 1
alter @vemf[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 2.3g 2.3g
let result[4] = db(v(out) / 25 - 1)
destroy all

if vecmax(result) > 1e29
  echo "buffer_tb: an analysis failed to solve"
  quit 1
end

let buffer_current_ma = result[0]
let src_v = result[1]
let sum_v = result[2]
let gain_db = result[3]
let s22_db = result[4]
echo "gain_db = $&gain_db"
echo "s22_db = $&s22_db"
echo "buffer_current_ma = $&buffer_current_ma"
echo "src_v = $&src_v"
echo "sum_v = $&sum_v"
quit 0
.endc

.include ../../build/netlist/bias.spice
.end
