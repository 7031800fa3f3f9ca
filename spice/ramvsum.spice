* ramvsum: core, output buffer on its own supply pads, both DACs and the bias block
.subckt ramvsum rfin rfout ibias idac wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 vdd vss vdd_buf vss_buf vdd_dump vss_in
xcore rfin sum vbg sp_i sn_i sp_q sn_q vdd vdd_dump vss vss_in core
* the 50 ohm output current returns through the buffer's own pads, not the core's vss
xbuffer sum rfout vbuf vdd_buf vss_buf buffer
xdac_i wi4 wi3 wi2 wi1 wi0 iunit_i sp_i sn_i vdd vss dac5
xdac_q wq4 wq3 wq2 wq1 wq0 iunit_q sp_q sn_q vdd vss dac5
xbias ibias idac vbg vbuf iunit_i iunit_q vdd vss bias
.ends ramvsum
