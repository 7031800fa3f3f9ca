summing load and output buffer, driven by both VGAs and loaded by the 50 ohm port, on package leads

* board supply and ground
Vsupply vsup 0 {vdd}
Vmcore vsup vsup_core 0
Vmbuf vsup vsup_buf 0
Vmdump vsup vsup_dump 0

* core pads
Lvdd vsup_core vdd_lead 1n
Rvdd vdd_lead vdd 0.1
Lvss vss vss_lead 0.25n
Rvss vss_lead 0 0.03

* dump pad, decoupled to the core vss on the die
Lvdd_dump vsup_dump vdd_dump_lead 1n
Rvdd_dump vdd_dump_lead vdd_dump 0.1
xdecap vdd_dump vss dump_decap

* buffer pads
Lvdd_buf vsup_buf vdd_buf_lead 1n
Rvdd_buf vdd_buf_lead vdd_buf 0.1
Lvss_buf vss_buf vss_buf_lead 0.25n
Rvss_buf vss_buf_lead 0 0.03

* references through 1 Mohm source resistance
Iibias vsup ibias 100u
Ribias vsup ibias 1meg
Iidac vsup idac 20u
Ridac vsup idac 1meg
xbias ibias idac vbg vbuf iunit_i iunit_q vdd vss bias

* code bits through 1 kohm
Vbi4 bi4s 0 dc 0
Vbi3 bi3s 0 dc 0
Vbi2 bi2s 0 dc 0
Vbi1 bi1s 0 dc 0
Vbi0 bi0s 0 dc 0
Rbi4 bi4s bi4 1k
Rbi3 bi3s bi3 1k
Rbi2 bi2s bi2 1k
Rbi1 bi1s bi1 1k
Rbi0 bi0s bi0 1k
Vbq4 bq4s 0 dc 0
Vbq3 bq3s 0 dc 0
Vbq2 bq2s 0 dc 0
Vbq1 bq1s 0 dc 0
Vbq0 bq0s 0 dc 0
Rbq4 bq4s bq4 1k
Rbq3 bq3s bq3 1k
Rbq2 bq2s bq2 1k
Rbq1 bq1s bq1 1k
Rbq0 bq0s bq0 1k
xdaci bi4 bi3 bi2 bi1 bi0 iunit_i sp_i sn_i vdd vss dac5
xdacq bq4 bq3 bq2 bq1 bq0 iunit_q sp_q sn_q vdd vss dac5

* both VGAs from 50 ohm sources, summed into the load
Vsig_i sig_i 0 dc 0 ac 1
Rsig_i sig_i in_i 50
Vsig_q sig_q 0 dc 0 ac 1
Rsig_q sig_q in_q 50
xvgai in_i vbg sum vdd_dump sp_i sn_i vss vga
xvgaq in_q vbg sum vdd_dump sp_q sn_q vss vga
xload vdd sum vss sum_load

* buffer on its own pads into the 50 ohm port
xbuf sum out vbuf vdd_buf vss_buf buffer
Rport out 0 50

* AC test currents, zero at DC: one into sum, one into the output, one across the core supply
Itest 0 sum dc 0 ac 0 sin(0 0 2.3g)
Iout 0 out dc 0 ac 0
Isupply vss vdd dc 0 ac 0

.control
set num_threads=1
option noinit

* supply value for the bit levels
op
setplot const
let supply = op1.vsup
destroy all

let pairs = 2
let sentinel = 1e30
let word_level = vector(pairs)
let sum_v = sentinel * unitvec(pairs)
let sat_margin = sentinel * unitvec(pairs)
let cs_margin = sentinel * unitvec(pairs)
let buffer_ma = sentinel * unitvec(pairs)
let supply_ma = sentinel * unitvec(pairs)
let gain_db = sentinel * unitvec(pairs)
let zt_ohm = sentinel * unitvec(pairs)
let zsum_ohm = sentinel * unitvec(pairs)
let zlow_ohm = sentinel * unitvec(pairs)
let pole_db = sentinel * unitvec(pairs)
let zdd_ohm = sentinel * unitvec(pairs)
let steered_ma = sentinel * unitvec(pairs)
let sum_re_ohm = sentinel * unitvec(pairs)
let out_re_ohm = sentinel * unitvec(pairs)
let word_level[1] = 1

* word pairs (0,0) and (31,31)
let p = 0
while p < pairs
  let level = supply * word_level[p]
  alter vbi4 dc = $&level
  alter vbi3 dc = $&level
  alter vbi2 dc = $&level
  alter vbi1 dc = $&level
  alter vbi0 dc = $&level
  alter vbq4 dc = $&level
  alter vbq3 dc = $&level
  alter vbq2 dc = $&level
  alter vbq1 dc = $&level
  alter vbq0 dc = $&level

  op
  let sum_v[p] = v(sum)
  let m_ip = @m.xvgai.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xvgai.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let m_in = @m.xvgai.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xvgai.xm3.msky130_fd_pr__nfet_01v8[vdsat]
  let m_qp = @m.xvgaq.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xvgaq.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let m_qn = @m.xvgaq.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xvgaq.xm3.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_margin[p] = min(min(m_ip, m_in), min(m_qp, m_qn))
  let c_i = @m.xvgai.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xvgai.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let c_q = @m.xvgaq.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xvgaq.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let cs_margin[p] = min(c_i, c_q)
  let buffer_ma[p] = 1000 * i(vmbuf)
  let steered_ma[p] = 1000 * min(@m.xvgai.xm2.msky130_fd_pr__nfet_01v8[id], @m.xvgaq.xm2.msky130_fd_pr__nfet_01v8[id])
  let supply_ma[p] = -1000 * i(vsupply)

  * buffer gain, with both VGAs driving sum
  ac lin 1 2.3g 2.3g
  let gain_db[p] = db(v(out) / v(sum))

  * transimpedance from a test current into sum, and the summer pole against 10 MHz
  alter @vsig_i[acmag] = 0
  alter @vsig_q[acmag] = 0
  alter @itest[acmag] = 1
  ac lin 1 10meg 10meg
  let zlow_ohm[p] = abs(v(sum))
  ac lin 1 2.3g 2.3g
  let zt_ohm[p] = abs(v(out))
  let zsum_ohm[p] = abs(v(sum))
  let pole_db[p] = db(zsum_ohm[p] / zlow_ohm[p])

  * the follower must show no negative resistance up to 30 GHz, at sum or at the output
  ac dec 50 1g 30g
  let sum_re_ohm[p] = vecmin(real(v(sum)))
  alter @itest[acmag] = 0
  alter @iout[acmag] = 1
  ac dec 50 1g 30g
  let out_re_ohm[p] = vecmin(real(v(out)))
  alter @iout[acmag] = 0

  * die supply impedance with the leads
  alter @isupply[acmag] = 1
  ac lin 1 2.3g 2.3g
  let zdd_ohm[p] = abs(v(vdd) - v(vss))
  alter @isupply[acmag] = 0
  alter @vsig_i[acmag] = 1
  alter @vsig_q[acmag] = 1

  destroy all
  let p = p + 1
end

* every pair must have solved
if vecmax(zdd_ohm) > 1e29 or vecmax(gain_db) > 1e29 or vecmax(sat_margin) > 1e29 or vecmax(sum_re_ohm) > 1e29 or vecmax(out_re_ohm) > 1e29
  echo "output_tb: a word pair failed to solve"
  quit 1
end

* a failed alter leaves both pairs at word 0, so sum must move, and both VGAs must steer
let sum_move_v = sum_v[0] - sum_v[1]
if sum_move_v < 0.1 or steered_ma[1] < 1
  echo "output_tb: code bits not applied or a VGA is dead"
  quit 1
end

* large signal at (31,31), where src sits lowest: 5 mA peak into sum swings it about 0.25 V
alter @itest[sin] = [ 0 5m 2.3g ]
save sum out
tran 2p 6n 0 2p
meas tran sum_pp pp v(sum) from=3.5n to=6n
meas tran out_pp pp v(out) from=3.5n to=6n
let sum_swing_v = sum_pp / 2
let load_peak_ma = 1000 * out_pp / 2 / 50
let buffer_compression_db = gain_db[1] - db(out_pp / sum_pp)

* figures
let buffer_gain_db = vecmin(gain_db)
let transimpedance_ohm = vecmin(zt_ohm)
let sum_impedance_ohm = vecmin(zsum_ohm)
let summer_pole_db = vecmin(pole_db)
let sum_v_w0 = sum_v[0]
let sum_v_w31 = sum_v[1]
let steer_sat_margin_v = vecmin(sat_margin)
let cs_sat_margin_v = vecmin(cs_margin)
let die_supply_z_ohm = vecmax(zdd_ohm)
let sum_re_min_ohm = vecmin(sum_re_ohm)
let out_re_min_ohm = vecmin(out_re_ohm)
let buffer_current_ma = vecmin(buffer_ma)
let steered_current_ma = steered_ma[1]
let supply_current_ma = vecmax(supply_ma)
let supply_power_mw = supply * supply_current_ma
echo "buffer_gain_db = $&buffer_gain_db"
echo "transimpedance_ohm = $&transimpedance_ohm"
echo "sum_impedance_ohm = $&sum_impedance_ohm"
echo "summer_pole_db = $&summer_pole_db"
echo "sum_v_w0 = $&sum_v_w0"
echo "sum_v_w31 = $&sum_v_w31"
echo "sum_move_v = $&sum_move_v"
echo "steer_sat_margin_v = $&steer_sat_margin_v"
echo "cs_sat_margin_v = $&cs_sat_margin_v"
echo "die_supply_z_ohm = $&die_supply_z_ohm"
echo "sum_re_min_ohm = $&sum_re_min_ohm"
echo "out_re_min_ohm = $&out_re_min_ohm"
echo "buffer_current_ma = $&buffer_current_ma"
echo "steered_current_ma = $&steered_current_ma"
echo "sum_swing_v = $&sum_swing_v"
echo "load_peak_ma = $&load_peak_ma"
echo "buffer_compression_db = $&buffer_compression_db"
echo "supply_current_ma = $&supply_current_ma"
echo "supply_power_mw = $&supply_power_mw"
quit 0
.endc
.end
