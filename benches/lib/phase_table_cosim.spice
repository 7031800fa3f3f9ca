* phase_table RTL in Icarus through d_cosim, with analog bridges

.subckt phase_table_cosim rst_n sclk cs_n mosi code3 code2 code1 code0
+ miso wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 vdd vss
+ vlogic=1.8 rout=500 tedge=100p tclkq=300p

* input bridges
ain [%vd(rst_n vss) %vd(sclk vss) %vd(cs_n vss) %vd(mosi vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+ [d_rst_n d_sclk d_cs_n d_mosi d_code3 d_code2 d_code1 d_code0] phase_table_in
.model phase_table_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=1p fall_delay=1p

* RTL
alogic [d_rst_n d_sclk d_cs_n d_mosi d_code3 d_code2 d_code1 d_code0]
+ [d_miso d_wi4 d_wi3 d_wi2 d_wi1 d_wi0 d_wq4 d_wq3 d_wq2 d_wq1 d_wq0] phase_table_rtl
.model phase_table_rtl d_cosim simulation="ivlng" sim_args=["phase_table.vvp"] delay={tclkq}

* output bridges
aout [d_miso d_wi4 d_wi3 d_wi2 d_wi1 d_wi0 d_wq4 d_wq3 d_wq2 d_wq1 d_wq0]
+ [%vd(miso_d vss) %vd(wi4_d vss) %vd(wi3_d vss) %vd(wi2_d vss) %vd(wi1_d vss) %vd(wi0_d vss)
+ %vd(wq4_d vss) %vd(wq3_d vss) %vd(wq2_d vss) %vd(wq1_d vss) %vd(wq0_d vss)] phase_table_out
.model phase_table_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise={tedge} t_fall={tedge}

rmiso miso_d miso {rout}
rwi4 wi4_d wi4 {rout}
rwi3 wi3_d wi3 {rout}
rwi2 wi2_d wi2 {rout}
rwi1 wi1_d wi1 {rout}
rwi0 wi0_d wi0 {rout}
rwq4 wq4_d wq4 {rout}
rwq3 wq3_d wq3 {rout}
rwq2 wq2_d wq2 {rout}
rwq1 wq1_d wq1 {rout}
rwq0 wq0_d wq0 {rout}
.ends
