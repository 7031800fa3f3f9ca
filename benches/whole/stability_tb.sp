whole circuit, every cell extracted: real part of the impedance at sum, at the follower's source and at the output, 1 to 30 GHz

* board supply, bond wires to the supply pads, down-bonds to the ground pads
Vsupply board 0 {vdd}
Lvdd board vdd_lead 1n
Rvdd vdd_lead vdd 0.1
Lvdd_dump board vdd_dump_lead 1n
Rvdd_dump vdd_dump_lead vdd_dump 0.1
Lvdd_buf board vdd_buf_lead 1n
Rvdd_buf vdd_buf_lead vdd_buf 0.1
Lvss vss vss_lead 0.25n
Rvss vss_lead 0 0.03
Lvss_in vss_in vss_in_lead 0.25n
Rvss_in vss_in_lead 0 0.03
Lvss_buf vss_buf vss_buf_lead 0.25n
Rvss_buf vss_buf_lead 0 0.03

* 50 ohm input port through the off-chip coil, output port
.param lcoil = 5.5n
.param rcoil = {2 * 3.14159265 * 2.3e9 * lcoil / 10}
Rsource port 0 50
Lcoil port coil {lcoil}
Rcoil coil rfin {rcoil}
Rload rfout 0 50

* references through 1 Mohm source resistance
Iibias board ibias 100u
Ribias board ibias 1meg
Iidac board idac 20u
Ridac board idac 1meg

* all ten code bits on one level through 1 kohm: word pair (0, 0) or (31, 31)
Vbits bits 0 dc 0
Rwi4 bits wi4 1k
Rwi3 bits wi3 1k
Rwi2 bits wi2 1k
Rwi1 bits wi1 1k
Rwi0 bits wi0 1k
Rwq4 bits wq4 1k
Rwq3 bits wq3 1k
Rwq2 bits wq2 1k
Rwq1 bits wq1 1k
Rwq0 bits wq0 1k

* the top level above the configured cells
.include $ROOT/spice/ramvsum.spice
xdut rfin rfout ibias idac wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 vdd vss vdd_buf vss_buf vdd_dump vss_in ramvsum

* AC test currents, zero at DC
Isum 0 xdut.sum dc 0 ac 0
Iout 0 rfout dc 0 ac 0
* the back-termination hides the follower from the output port, so its source is probed too
Isrc 0 xdut.xbuffer.src dc 0 ac 0

.control
set num_threads=1
option noinit

let pairs = 2
let sentinel = 1e30
let sum_re = sentinel * unitvec(pairs)
let out_re = sentinel * unitvec(pairs)
let src_re = sentinel * unitvec(pairs)
let sum_v = sentinel * unitvec(pairs)
op
setplot const
let supply = op1.board
destroy all

let p = 0
while p < pairs
  let level = const.supply * p
  alter vbits dc = $&level
  op
  let const.sum_v[p] = v(xdut.sum)
  alter @isum[acmag] = 1
  ac dec 50 1g 30g
  let const.sum_re[p] = vecmin(real(v(xdut.sum)))
  alter @isum[acmag] = 0
  alter @iout[acmag] = 1
  ac dec 50 1g 30g
  let const.out_re[p] = vecmin(real(v(rfout)))
  alter @iout[acmag] = 0
  alter @isrc[acmag] = 1
  ac dec 50 1g 30g
  let const.src_re[p] = vecmin(real(v(xdut.xbuffer.src)))
  alter @isrc[acmag] = 0
  setplot const
  destroy all
  let p = p + 1
end
setplot const

* both pairs must have solved, and the steering must have moved sum
if vecmax(sum_re) > 1e29 or vecmax(out_re) > 1e29 or vecmax(src_re) > 1e29
  echo "stability_tb: a word pair failed to solve"
  quit 1
end
let sum_move_v = sum_v[0] - sum_v[1]
if sum_move_v < 0.1
  echo "stability_tb: the code bits did not steer the VGAs ($&sum_move_v V)"
  quit 1
end

let sum_re_min_ohm = vecmin(sum_re)
let out_re_min_ohm = vecmin(out_re)
let src_re_min_ohm = vecmin(src_re)
echo "sum_re_min_ohm = $&sum_re_min_ohm"
echo "out_re_min_ohm = $&out_re_min_ohm"
echo "src_re_min_ohm = $&src_re_min_ohm"
echo "sum_move_v = $&sum_move_v"
quit 0
.endc
.end
