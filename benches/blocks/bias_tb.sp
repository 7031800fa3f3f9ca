bias references loaded by both DACs, both VGAs and the buffer

* supply, with the bias block and the buffer sensed apart
Vdd vdd 0 {vdd}
Vsbias vdd vdd_bias 0
Vsbuf vdd vdd_buf 0

* references from the supply through 1 Mohm
Iibias vdd ibias 100u
Ribias vdd ibias 1meg
Iidac vdd idac 20u
Ridac vdd idac 1meg
xbias ibias idac vbg vbuf iunit_i iunit_q vdd_bias 0 bias

* AC probe current into vbg, zero at the operating point
Iprobe 0 vbg dc 0 ac 1

* both DACs at word 16 through 1 kohm bit sources
Vhigh high 0 {vdd}
Rbi4 high bi4 1k
Rbq4 high bq4 1k
Vsi iunit_i iunit_i_dac 0
Vsq iunit_q iunit_q_dac 0
xdaci bi4 0 0 0 0 iunit_i_dac sp_i sn_i vdd 0 dac5
xdacq bq4 0 0 0 0 iunit_q_dac sp_q sn_q vdd 0 dac5

* VGAs on 50 ohm inputs, each output and dump sensed
Rsi in_i 0 50
Rsq in_q 0 50
xvgai in_i vbg out_i dump_i sp_i sn_i 0 vga
xvgaq in_q vbg out_q dump_q sp_q sn_q 0 vga
Vsouti sum out_i 0
Vsoutq sum out_q 0
Vsdumpi vdd dump_i 0
Vsdumpq vdd dump_q 0
xload vdd sum 0 sum_load

* buffer on its own sensed supply into a 50 ohm port
xbuf sum rfout vbuf vdd_buf 0 buffer
Rport rfout 0 50

.control
set num_threads=1
save all
op

* a dead reference gives zero in every current below
let vga_i_ma = 1000 * (i(vsouti) + i(vsdumpi))
let vga_q_ma = 1000 * (i(vsoutq) + i(vsdumpq))
let buffer_ma = 1000 * i(vsbuf)
let iunit_i_ua = 1e6 * i(vsi)
let iunit_q_ua = 1e6 * i(vsq)
let bias_supply_ua = 1e6 * i(vsbias)
let vbg_v = v(vbg)
let vbuf_v = v(vbuf)
let sum_v = v(sum)
let vga_tail_v = v(xvgai.tail)
let buffer_src_v = v(xbuf.src)
echo "vga_i_ma = $&vga_i_ma"
echo "vga_q_ma = $&vga_q_ma"
echo "buffer_ma = $&buffer_ma"
echo "iunit_i_ua = $&iunit_i_ua"
echo "iunit_q_ua = $&iunit_q_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "vbg_v = $&vbg_v"
echo "vbuf_v = $&vbuf_v"
echo "sum_v = $&sum_v"
echo "vga_tail_v = $&vga_tail_v"
echo "buffer_src_v = $&buffer_src_v"

ac lin 1 2.3g 2.3g
let vbg_z_ohm = abs(v(vbg))
echo "vbg_z_ohm = $&vbg_z_ohm"
quit 0
.endc
.end
