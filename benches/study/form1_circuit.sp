* four-quadrant form 1: two summing loads and an AC-coupled differential output stage

* schematic leaves, 90-degree ones shared
.include build/netlist/quad_rc.spice
.include build/netlist/sum_load.spice
.include build/netlist/dump_decap.spice
.include build/netlist/dac5.spice
.include build/netlist/bias.spice
.include net/vga3.spice
.include net/sum_load2.spice
.include net/out4q.spice

* wire and plate loads of the core, from the extracted 90-degree core
* Kept out of the leaves because LVS must match them. Shunt values are the extracted core's capacitance to its
* rails; the three series ones are the MIMs' top-to-bottom share that Magic adds. The third steering device and
* the routes to two loads and to out4q raise the tail, sum and steering-line figures.
.subckt core4q_wires rfin split outi outq gate_i gate_q tail_i tail_q sum_p sum_n gp_i gn_i gd_i gp_q gn_q gd_q vss
cw_rfin rfin vss 47f
cw_split split vss 26f
cw_outi outi vss 71f
cw_outq outq vss 49f
cw_gate_i gate_i vss 54f
cw_gate_q gate_q vss 54f
cw_tail_i tail_i vss 100f
cw_tail_q tail_q vss 100f
cw_sum_p sum_p vss 45f
cw_sum_n sum_n vss 45f
cw_gp_i gp_i vss 50f
cw_gn_i gn_i vss 50f
cw_gd_i gd_i vss 50f
cw_gp_q gp_q vss 50f
cw_gn_q gn_q vss 50f
cw_gd_q gd_q vss 50f
cp_input rfin split 161f
cp_gate_i outi gate_i 149f
cp_gate_q outq gate_q 149f
.ends

* ports and input coil
vs src 0 dc 0 ac 1 sin(0 0 2.3g 0 0 0)
rsource src port 50 noisy=0
lcoil port coil 5.5n
rcoil coil rfin 0.7948
rload rfout oport 50 noisy=0
vout oport 0 dc 0 ac 0
vsupply board 0 dc {vdd}

* supplies through the package
lvdd board vdd_lead 1n
rvdd vdd_lead vdd 0.1
lvdd_buf board vdd_buf_lead 1n
rvdd_buf vdd_buf_lead vdd_buf 0.1
lvdd_dump board vdd_dump_lead 1n
rvdd_dump vdd_dump_lead vdd_dump 0.1
lvss vss_lead 0 0.25n
rvss vss vss_lead 0.03
lvss_buf vss_buf_lead 0 0.25n
rvss_buf vss_buf vss_buf_lead 0.03
lvss_in vss_in_lead 0 0.25n
rvss_in vss_in vss_in_lead 0.03

* references and code bits
ibias board ibias 100u
ribias board ibias 1meg
idac board idac 20u
ridac board idac 1meg
vwi4 wi4_drive 0 dc 0
rwi4 wi4_drive wi4 1k
vwi3 wi3_drive 0 dc 0
rwi3 wi3_drive wi3 1k
vwi2 wi2_drive 0 dc 0
rwi2 wi2_drive wi2 1k
vwi1 wi1_drive 0 dc 0
rwi1 wi1_drive wi1 1k
vwi0 wi0_drive 0 dc 0
rwi0 wi0_drive wi0 1k
vwq4 wq4_drive 0 dc 0
rwq4 wq4_drive wq4 1k
vwq3 wq3_drive 0 dc 0
rwq3 wq3_drive wq3 1k
vwq2 wq2_drive 0 dc 0
rwq2 wq2_drive wq2 1k
vwq1 wq1_drive 0 dc 0
rwq1 wq1_drive wq1 1k
vwq0 wq0_drive 0 dc 0
rwq0 wq0_drive wq0 1k

* core4q, flat, with a zero-volt ammeter on each block's supply
xquad rfin outi outq vss_in quad_rc
xvga_i outi vbg sum_p sum_n vdd_dump gp_i gn_i sn_i vss vga3
xvga_q outq vbg sum_p sum_n vdd_dump gp_q gn_q sn_q vss vga3
xload_p vdd_load_p sum_p vss sum_load
xload_n vdd_load_n sum_n vss sum_load2
xdecap vdd_dump vss dump_decap
vam_load_p vdd vdd_load_p 0
vam_load_n vdd vdd_load_n 0
xwires rfin xquad.split outi outq xvga_i.gate xvga_q.gate xvga_i.tail xvga_q.tail sum_p sum_n gp_i gn_i sn_i gp_q gn_q sn_q vss core4q_wires

* sign select as fixed connections: 1 ohm closed, 1 Tohm open (set per state)
rpp_i gp_i sp_i 1
rpv_i gp_i vss 1e12
rnp_i gn_i sp_i 1e12
rnv_i gn_i vss 1
rpp_q gp_q sp_q 1
rpv_q gp_q vss 1e12
rnp_q gn_q sp_q 1e12
rnv_q gn_q vss 1
* the sign select's gate MIMs, 1 pF each, as sign_sel will hold them
xcg_pi gp_i vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcg_ni gn_i vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcg_pq gp_q vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcg_nq gn_q vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1

* output stage on the buffer's pads, DACs and bias
xout sum_p sum_n rfout vbuf vdd_out vss_buf out4q
vam_out vdd_buf vdd_out 0
xdac_i wi4 wi3 wi2 wi1 wi0 iunit_i sp_i sn_i vdd_dac_i vss dac5
xdac_q wq4 wq3 wq2 wq1 wq0 iunit_q sp_q sn_q vdd_dac_q vss dac5
xbias ibias idac vbg vbuf iunit_i iunit_q vdd_bias vss bias
vam_dac_i vdd vdd_dac_i 0
vam_dac_q vdd vdd_dac_q 0
vam_bias vdd vdd_bias 0

* injection at the summing nodes for Hp and Hn, idle otherwise
isp 0 sum_p dc 0 ac 0
isn 0 sum_n dc 0 ac 0
