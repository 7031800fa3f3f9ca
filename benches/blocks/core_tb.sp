core alone: input reflection through the off-chip coil at both ends of the steering

* supply and grounds through the package leads
Vdd board 0 {vdd}
Lvdd board vdd_lead 1n
Rvdd vdd_lead vdd 0.1
Lvdump board vdump_lead 1n
Rvdump vdump_lead vdump 0.1
Lvss vss_lead 0 0.25n
Rvss vss vss_lead 0.03
Lvss_in vss_in_lead 0 0.25n
Rvss_in vss_in vss_in_lead 0.03

* 50 ohm port and the off-chip coil, Q = 10 at 2.3 GHz
.param lcoil = 5.5n
.param rcoil = {2 * 3.14159265 * 2.3e9 * lcoil / 10}
Vsig sig 0 dc 0 ac 1
Rsig sig port 50
Lcoil port coil {lcoil}
Rcoil coil rfin {rcoil}

* vbg as the bias block gives it: 0.81 V at tt behind its 0.69 x 20 um resistor and 45 x 45 um MIM
Vvref vref 0 0.81
XRvbg vbg vref vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
XCvbg vbg vss sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1

* steering inputs as dac5 drives them: its load resistor and MIM on each output, and its
* levels at tt below the supply (on: sp 0.10 V and sn 0.47 V down; off: sp 0.57 V and sn 0 V down)
.param drop_sp_i = 0.10
.param drop_sn_i = 0.47
.param drop_sp_q = 0.10
.param drop_sn_q = 0.47
Vsp_i vdd vdd_sp_i {drop_sp_i}
Vsn_i vdd vdd_sn_i {drop_sn_i}
Vsp_q vdd vdd_sp_q {drop_sp_q}
Vsn_q vdd vdd_sn_q {drop_sn_q}
XRsp_i vdd_sp_i sp_i vss sky130_fd_pr__res_high_po W=2.85 L=12 mult=1 m=1
XRsn_i vdd_sn_i sn_i vss sky130_fd_pr__res_high_po W=2.85 L=12 mult=1 m=1
XRsp_q vdd_sp_q sp_q vss sky130_fd_pr__res_high_po W=2.85 L=12 mult=1 m=1
XRsn_q vdd_sn_q sn_q vss sky130_fd_pr__res_high_po W=2.85 L=12 mult=1 m=1
XCsp_i sp_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCsn_i sn_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCsp_q sp_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCsn_q sn_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

xcore rfin sum vbg sp_i sn_i sp_q sn_q vdd vdump vss vss_in core

.control
set num_threads=1
option noinit

* steering ends: (I, Q) each on or off
let on_sp = 0.10
let on_sn = 0.47
let off_sp = 0.57
let off_sn = 0.0
let ends = 4
let i_on = vector(4)
let q_on = vector(4)
compose i_on values 1 0 1 0
compose q_on values 0 1 1 0
let sentinel = 1e30
let s11_worst = sentinel * unitvec(ends)
let sum_v = sentinel * unitvec(ends)

let k = 0
while k < ends
  if const.i_on[k] > 0.5
    alterparam drop_sp_i = $&const.on_sp
    alterparam drop_sn_i = $&const.on_sn
  else
    alterparam drop_sp_i = $&const.off_sp
    alterparam drop_sn_i = $&const.off_sn
  end
  if const.q_on[k] > 0.5
    alterparam drop_sp_q = $&const.on_sp
    alterparam drop_sn_q = $&const.on_sn
  else
    alterparam drop_sp_q = $&const.off_sp
    alterparam drop_sn_q = $&const.off_sn
  end
  reset
  op
  let const.sum_v[k] = v(sum)
  ac lin 21 2.2g 2.4g
  let s11 = 2 * v(port) - 1
  let const.s11_worst[k] = vecmax(db(s11))
  setplot const
  destroy all
  let k = k + 1
end
setplot const

let k = 0
while k < ends
  let a = i_on[k]
  let b = q_on[k]
  let r = s11_worst[k]
  let s = sum_v[k]
  echo "ends i $&a q $&b: s11_db $&r sum_v $&s"
  let k = k + 1
end

* every end must have solved, and the steering must have moved sum
if vecmax(s11_worst) > 1e29 or vecmax(sum_v) > 1e29
  echo "core_tb: an end failed to solve"
  quit 1
end
let sum_step = sum_v[3] - sum_v[2]
if sum_step < 0.1
  echo "core_tb: the steering did not move sum ($&sum_step V)"
  quit 1
end

let s11_max_db = vecmax(s11_worst)
echo "s11_max_db = $&s11_max_db"
echo "sum_step_v = $&sum_step"
quit 0
.endc
.end
