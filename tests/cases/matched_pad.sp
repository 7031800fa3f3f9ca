* matched 6 dB T pad and a 100 ps 50 ohm line, between 50 ohm ports
* Generator of tests/cases/matched_pad.s2p (run from tests/cases: ngspice -b matched_pad.sp). The known answer:
* S11 = S22 = 0 to the resistors' rounding, S21 = S12 = 0.5 exp(-j 2 pi f 100 ps)
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
* T pad for 6.02 dB on 50 ohm: series 50 (k - 1) / (k + 1), shunt 100 k / (k^2 - 1), k = 2
r1 in mid 16.667
r2 mid line 16.667
r3 mid 0 66.667
t1 line 0 out 0 z0=50 td=100p
.csparam Rbase=50
.control
sp lin 7 1e9 4e9
wrs2p matched_pad.s2p
.endc
.end
