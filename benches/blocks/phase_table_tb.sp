phase_table block testbench: SPI write and read-back, code sweep, short and long frames, reset
* Run by phase_table_tb.py, which writes phase_table_stimulus.spice (sources and tstop) into the
* run folder and links the compiled module there as phase_table.vvp.

.include ../lib/phase_table_cosim.spice
.include phase_table_stimulus.spice

vdd vdd 0 1.8

* 50 ohm source resistance on every input
rrst rst_n_src rst_n 50
rsclk sclk_src sclk 50
rcs cs_n_src cs_n 50
rmosi mosi_src mosi 50
rcode3 code3_src code3 50
rcode2 code2_src code2 50
rcode1 code1_src code1 50
rcode0 code0_src code0 50

xdut rst_n sclk cs_n mosi code3 code2 code1 code0
+ miso wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 vdd 0 phase_table_cosim

* loads: a pad on miso, the dac5 code inverters on wi and wq (estimates)
cmiso miso 0 1p
cwi4 wi4 0 20f
cwi3 wi3 0 20f
cwi2 wi2 0 20f
cwi1 wi1 0 20f
cwi0 wi0 0 20f
cwq4 wq4 0 20f
cwq3 wq3 0 20f
cwq2 wq2 0 20f
cwq1 wq1 0 20f
cwq0 wq0 0 20f

.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(miso) v(wi4) v(wi3) v(wi2) v(wi1) v(wi0) v(wq4) v(wq3) v(wq2) v(wq1) v(wq0)
tran 0.1n $&tstop 0 0.5n
wrdata phase_table_tb.txt v(miso) v(wi4) v(wi3) v(wi2) v(wi1) v(wi0) v(wq4) v(wq3) v(wq2) v(wq1) v(wq0)
quit
.endc
.end
