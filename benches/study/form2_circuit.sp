* ramvsum4q form 2: the 90-degree core, buffer, DACs and bias behind a sign stage at the network's input

* corner header, and the new leaves netlisted from xschem, all placed in the run folder by form2_run.sh
.include corner.spice
.include build/netlist/vga.spice
.include build/netlist/sum_load.spice
.include build/netlist/dump_decap.spice
.include build/folded/buffer.spice
.include build/folded/dac5.spice
.include build/folded/bias.spice
.include sign_in.spice
.include quad_rc2.spice

* schematic core with the network's two inputs apart
.subckt core_f2 rfin_i rfin_q sum vbg sp_i sn_i sp_q sn_q vdd vdump vss vss_in
xquad rfin_i rfin_q outi outq vss_in quad_rc2
xvga_i outi vbg sum vdump sp_i sn_i vss vga
xvga_q outq vbg sum vdump sp_q sn_q vss vga
xload vdd sum vss sum_load
xdecap vdump vss dump_decap
.ends core_f2

* the sign stage returns its current through vss_in with the input. vsense shows its supply current
.subckt ramvsum_f2 rfin rfout ibias idac wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 sign_i sign_q vdd vss vdd_buf vss_buf vdd_dump vss_in
vsense vdd vdd_sign 0
xsign rfin rf_i rf_q sign_i sign_q vbg vdd_sign vss_in sign_in
xcore rf_i rf_q sum vbg sp_i sn_i sp_q sn_q vdd vdd_dump vss vss_in core_f2
xbuffer sum rfout vbuf vdd_buf vss_buf buffer
xdac_i wi4 wi3 wi2 wi1 wi0 iunit_i sp_i sn_i vdd vss dac5
xdac_q wq4 wq3 wq2 wq1 wq0 iunit_q sp_q sn_q vdd vss dac5
xbias ibias idac vbg vbuf iunit_i iunit_q vdd vss bias
.ends ramvsum_f2

* ports and input coil
rsource src port 50 noisy=0
lcoil port coil 5.5n
rcoil coil rfin 7.948
rload rfout oport 50 noisy=0
vout oport 0 dc 0 ac 0

* supplies through the package
vsupply board 0 dc {vdd}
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

* references
ibias board ibias 100u
ribias board ibias 1meg
idac board idac 20u
ridac board idac 1meg

* code and sign bits behind 1 kohm; each vNAME is set to 0 or 1 and scaled to the corner's supply
vwi4 wi4_set 0 dc 0
ewi4 wi4_drive 0 wi4_set 0 {vdd}
rwi4 wi4_drive wi4 1k
vwi3 wi3_set 0 dc 0
ewi3 wi3_drive 0 wi3_set 0 {vdd}
rwi3 wi3_drive wi3 1k
vwi2 wi2_set 0 dc 0
ewi2 wi2_drive 0 wi2_set 0 {vdd}
rwi2 wi2_drive wi2 1k
vwi1 wi1_set 0 dc 0
ewi1 wi1_drive 0 wi1_set 0 {vdd}
rwi1 wi1_drive wi1 1k
vwi0 wi0_set 0 dc 0
ewi0 wi0_drive 0 wi0_set 0 {vdd}
rwi0 wi0_drive wi0 1k
vwq4 wq4_set 0 dc 0
ewq4 wq4_drive 0 wq4_set 0 {vdd}
rwq4 wq4_drive wq4 1k
vwq3 wq3_set 0 dc 0
ewq3 wq3_drive 0 wq3_set 0 {vdd}
rwq3 wq3_drive wq3 1k
vwq2 wq2_set 0 dc 0
ewq2 wq2_drive 0 wq2_set 0 {vdd}
rwq2 wq2_drive wq2 1k
vwq1 wq1_set 0 dc 0
ewq1 wq1_drive 0 wq1_set 0 {vdd}
rwq1 wq1_drive wq1 1k
vwq0 wq0_set 0 dc 0
ewq0 wq0_drive 0 wq0_set 0 {vdd}
rwq0 wq0_drive wq0 1k
vsign_i sign_i_set 0 dc 0
esign_i sign_i_drive 0 sign_i_set 0 {vdd}
rsign_i sign_i_drive sign_i 1k
vsign_q sign_q_set 0 dc 0
esign_q sign_q_drive 0 sign_q_set 0 {vdd}
rsign_q sign_q_drive sign_q 1k

xdut rfin rfout ibias idac wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 sign_i sign_q vdd vss vdd_buf vss_buf vdd_dump vss_in ramvsum_f2
