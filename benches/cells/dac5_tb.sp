dac5 driving one VGA's steering pair: operating points at words 0, 1, 16 and 31

* supply, with the DAC under test sensed
Vdd vdd 0 {vdd}
Vsdac vdd vdd_dac 0

* references from the supply through 1 Mohm, iunit and the VGA's gate bias from the bias block
Iibias vdd ibias 100u
Ribias vdd ibias 1meg
Iidac vdd idac 20u
Ridac vdd idac 1meg
xbias ibias idac vbg vbuf iunit iunit_q vdd 0 bias
Vsunit iunit iunit_dac 0
Rq iunit_q 0 10k

* code bits through 1 kohm, set per word below
Vb4 b4s 0 0
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
xdac b4 b3 b2 b1 b0 iunit_dac sp sn vdd_dac 0 dac5

* the VGA it steers, output into the summing load and dump to vdd, both sensed
Rsig in 0 50
xvga in vbg out dump sp sn 0 vga
Vsout sum out 0
Vsdump vdd dump 0
xload vdd sum 0 sum_load

.control
set num_threads=1
save all

* per-word results in the const plot; a word that fails to solve keeps the sentinel
setplot const
let sentinel = 1e30
let words = vector(4)
let words[0] = 0
let words[1] = 1
let words[2] = 16
let words[3] = 31
let steer = sentinel * unitvec(4)
let spsn = sentinel * unitvec(4)
let i_dac = sentinel * unitvec(4)
let i_unit = sentinel * unitvec(4)
let supply = 0

op
let supply = v(vdd)
destroy all

let k = 0
while k < 4
  let w = words[k]
  let level4 = supply * floor(w / 16)
  let level3 = supply * (floor(w / 8) - 2 * floor(w / 16))
  let level2 = supply * (floor(w / 4) - 2 * floor(w / 8))
  let level1 = supply * (floor(w / 2) - 2 * floor(w / 4))
  let level0 = supply * (w - 2 * floor(w / 2))
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  op
  let steer[k] = 100 * i(vsout) / (i(vsout) + i(vsdump))
  let spsn[k] = v(sp) - v(sn)
  let i_dac[k] = i(vsdac)
  let i_unit[k] = i(vsunit)
  destroy all
  let k = k + 1
end

if vecmax(steer) > 1e29 or vecmax(i_dac) > 1e29
  echo "dac5_tb: a word failed to solve"
  quit 1
end

* a DAC whose code never reaches sp and sn leaves the VGA near balance at every word
if steer[3] - steer[0] < 50 or spsn[3] - spsn[0] < 0.5 or steer[2] <= steer[1]
  echo "dac5_tb: the code does not steer the VGA"
  quit 1
end

let steer_w31_pct = steer[3]
let steer_w0_pct = steer[0]
let steer_w16_pct = steer[2]
let spsn_w0_v = spsn[0]
let spsn_w31_v = spsn[3]
let iunit_ua = 1e6 * i_unit[0]
let dac_supply_ua = 1e6 * vecmax(i_dac)
echo "steer_w31_pct = $&steer_w31_pct"
echo "steer_w16_pct = $&steer_w16_pct"
echo "steer_w0_pct = $&steer_w0_pct"
echo "spsn_w31_v = $&spsn_w31_v"
echo "spsn_w0_v = $&spsn_w0_v"
echo "iunit_ua = $&iunit_ua"
echo "dac_supply_ua = $&dac_supply_ua"
quit 0
.endc

.include ../../build/netlist/bias.spice
.include ../../build/netlist/vga.spice
.include ../../build/netlist/sum_load.spice
.end
