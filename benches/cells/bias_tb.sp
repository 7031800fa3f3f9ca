bias block: unit currents into the DAC reference diodes, references fed from the supply

Vdd vdd 0 {vdd}
Vsbias vdd vdd_bias 0

* references from the supply through 1 Mohm, each sensed at the pin
Iibias vdd ibias_src 100u
Ribias vdd ibias_src 1meg
Vsibias ibias_src ibias 0
Iidac vdd idac_src 20u
Ridac vdd idac_src 1meg
Vsidac idac_src idac 0

xbias ibias idac vbg vbuf iunit_i iunit_q vdd_bias 0 bias

* the DACs' 1.5/1.5 um reference diodes, each sensed
Vsi iunit_i diode_i 0
Vsq iunit_q diode_q 0
XMdi diode_i diode_i 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
XMdq diode_q diode_q 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0

* the VGAs' gate resistors and the buffer's current-source gate as loads
XRgi vbg gate_i 0 sky130_fd_pr__res_high_po W=0.35 L=10
XRgq vbg gate_q 0 sky130_fd_pr__res_high_po W=0.35 L=10
Cgi gate_i 0 0.45p
Cgq gate_q 0 0.45p
XRgb vbuf gate_buf 0 sky130_fd_pr__res_high_po W=0.35 L=10
Cgb gate_buf 0 1.8p

.control
set num_threads=1
save all
let sentinel = 1e30
let idac_ua = sentinel
let iunit_i_ua = sentinel
let iunit_q_ua = sentinel
op
let idac_ua = 1e6 * i(vsidac)
let ibias_ua = 1e6 * i(vsibias)
let iunit_i_ua = 1e6 * i(vsi)
let iunit_q_ua = 1e6 * i(vsq)

* a failed solve leaves the sentinel, and a starved reference no current to copy
if abs(iunit_i_ua) > 1e29 or abs(iunit_q_ua) > 1e29 or abs(idac_ua) > 1e29
  echo "bias_tb: the operating point failed"
  quit 1
end
if idac_ua < 10 or ibias_ua < 50
  echo "bias_tb: a reference current did not reach the block"
  quit 1
end

* a dead or open mirror gives 100 percent
let err_i = 100 * abs(iunit_i_ua / (idac_ua / 2) - 1)
let err_q = 100 * abs(iunit_q_ua / (idac_ua / 2) - 1)
let iunit_err_pct = err_i
if err_q > err_i
  let iunit_err_pct = err_q
end
let vbg_v = v(vbg)
let vbuf_v = v(vbuf)
let bias_supply_ua = 1e6 * i(vsbias)
echo "idac_ua = $&idac_ua"
echo "ibias_ua = $&ibias_ua"
echo "iunit_i_ua = $&iunit_i_ua"
echo "iunit_q_ua = $&iunit_q_ua"
echo "iunit_i_err_pct = $&err_i"
echo "iunit_q_err_pct = $&err_q"
echo "iunit_err_pct = $&iunit_err_pct"
echo "vbg_v = $&vbg_v"
echo "vbuf_v = $&vbuf_v"
echo "bias_supply_ua = $&bias_supply_ua"
quit 0
.endc
.end
