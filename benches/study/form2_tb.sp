* ramvsum4q form 2 study: operating point, gain, S11, sign flip and noise at one corner
.include form2_circuit.sp
vs src 0 dc 0 ac 1

.control
set num_threads=1
option noinit

* s8: words 24 and 19, signs 0 and 0
set state = s8
alter vwi0 dc = 0
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 1
alter vwq1 dc = 1
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 1
alter vsign_i dc = 0
alter vsign_q dc = 0
op
let isupply = -i(vsupply)
let isign = i(v.xdut.vsense)
let vxp = v(xdut.xsign.xp)
let vxn = v(xdut.xsign.xn)
let vy = v(xdut.xsign.y)
let vsum = v(xdut.sum)
echo form2_op $state supply_a $&isupply sign_stage_a $&isign xp_v $&vxp xn_v $&vxn y_v $&vy sum_v $&vsum
destroy all
ac lin 1 2.3e9 2.3e9
let s21 = 2*v(rfout)
let gain = db(s21)
let phase = cph(s21)*180/pi
let s11 = db(2*v(port)-1)
let ratio = v(xdut.xsign.xn)/v(xdut.xsign.xp)
let balance = db(ratio)
let split = cph(ratio)*180/pi
echo form2_ac $state gain_db $&gain phase_deg $&phase s11_db $&s11 xn_over_xp_db $&balance xn_over_xp_deg $&split
set gain_s8 = "$&gain"
set phase_s8 = "$&phase"
destroy all
ac lin 11 2.2e9 2.4e9
let s11 = db(2*v(port)-1)
let s11max = vecmax(s11)
echo form2_s11 $state max_db_2p2_to_2p4ghz $&s11max
destroy all
ac lin 1 2.3e9 2.3e9
let h = mag(v(rfout))
set h = "$&h"
destroy all
* noise: the source and load resistors are noiseless, so onoise is all added
noise v(rfout) vs lin 1 2.3e9 2.3e9 1
setplot noise1
let src = $h^2*4*1.380649e-23*290*50
let f = 1 + onoise_spectrum^2/src
let nf = 10*log10(f)
echo form2_nf $state nf_db $&nf
let listed = 0
let t = ('onoise.m.xdut.xsign.xm0.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xm0 $&t
let t = ('onoise.m.xdut.xsign.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xm1 $&t
let t = ('onoise.m.xdut.xsign.xmp.msky130_fd_pr__pfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xmp $&t
let t = ('onoise.m.xdut.xsign.xmn.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xmn $&t
let t = ('onoise.m.xdut.xsign.xspi.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xspi $&t
let t = ('onoise.m.xdut.xsign.xsni.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xsni $&t
let t = ('onoise.m.xdut.xsign.xdpi.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdpi $&t
let t = ('onoise.m.xdut.xsign.xdni.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdni $&t
let t = ('onoise.m.xdut.xsign.xspq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xspq $&t
let t = ('onoise.m.xdut.xsign.xsnq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xsnq $&t
let t = ('onoise.m.xdut.xsign.xdpq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdpq $&t
let t = ('onoise.m.xdut.xsign.xdnq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdnq $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm1 $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm2 $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm3.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm3 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm1 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm2 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm3.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm3 $&t
let t = ('onoise_r.xdut.xsign.xrsh.rbody'^2 + 'onoise_r.xdut.xsign.xrsh.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrsh $&t
let t = ('onoise_r.xdut.xsign.xre0.rbody'^2 + 'onoise_r.xdut.xsign.xre0.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xre0 $&t
let t = ('onoise_r.xdut.xsign.xre1.rbody'^2 + 'onoise_r.xdut.xsign.xre1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xre1 $&t
let t = ('onoise_r.xdut.xsign.xry.rbody'^2 + 'onoise_r.xdut.xsign.xry.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xry $&t
let t = ('onoise_r.xdut.xsign.xrbp.rbody'^2 + 'onoise_r.xdut.xsign.xrbp.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbp $&t
let t = ('onoise_r.xdut.xsign.xrbp2.rbody'^2 + 'onoise_r.xdut.xsign.xrbp2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbp2 $&t
let t = ('onoise_r.xdut.xsign.xrvb.rbody'^2 + 'onoise_r.xdut.xsign.xrvb.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrvb $&t
let t = ('onoise_r.xdut.xsign.xrbn.rbody'^2 + 'onoise_r.xdut.xsign.xrbn.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbn $&t
let t = ('onoise_r.xdut.xsign.xrap.rbody'^2 + 'onoise_r.xdut.xsign.xrap.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrap $&t
let t = ('onoise_r.xdut.xsign.xran.rbody'^2 + 'onoise_r.xdut.xsign.xran.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xran $&t
let t = ('onoise_r.xdut.xsign.xrdi.rbody'^2 + 'onoise_r.xdut.xsign.xrdi.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdi $&t
let t = ('onoise_r.xdut.xsign.xrdq0.rbody'^2 + 'onoise_r.xdut.xsign.xrdq0.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdq0 $&t
let t = ('onoise_r.xdut.xsign.xrdq1.rbody'^2 + 'onoise_r.xdut.xsign.xrdq1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdq1 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr1 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr2.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr2 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr3.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr3.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr3 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr4.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr4.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr4 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr5.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr5.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr5 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr6.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr6.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr6 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr7.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr7.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr7 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr8.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr8.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr8 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr9.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr9.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr9 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr10.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr10.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr10 $&t
let t = ('onoise_r.xdut.xcore.xvga_i.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xvga_i.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xr1 $&t
let t = ('onoise_r.xdut.xcore.xvga_q.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xvga_q.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xr1 $&t
let t = ('onoise_r.xdut.xcore.xload.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr1 $&t
let t = ('onoise_r.xdut.xcore.xload.xr2.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr2 $&t
let t = ('onoise_r.xdut.xcore.xload.xr3.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr3.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr3 $&t
let t = ('onoise_r.xdut.xcore.xload.xr4.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr4.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr4 $&t
let t = ('onoise_r.xdut.xcore.xload.xr5.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr5.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr5 $&t
let t = ('onoise_r.xdut.xcore.xload.xr6.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr6.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr6 $&t
let t = ('onoise.m.xdut.xbuffer.x0.msky130_fd_pr__nfet_01v8_lvt'^2)/src
let listed = listed + t
echo form2_fterm $state xbuffer.x0 $&t
let t = ('onoise.m.xdut.xbuffer.x2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xbuffer.x2 $&t
let t = (onoise_rcoil^2)/src
let listed = listed + t
echo form2_fterm $state rcoil $&t
let rest = f - 1 - listed
echo form2_fterm $state rest $&rest
destroy all

* s23: words 25 and 18, signs 1 and 0
set state = s23
alter vwi0 dc = 1
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 0
alter vwq1 dc = 1
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 1
alter vsign_i dc = 1
alter vsign_q dc = 0
op
let isupply = -i(vsupply)
let isign = i(v.xdut.vsense)
let vxp = v(xdut.xsign.xp)
let vxn = v(xdut.xsign.xn)
let vy = v(xdut.xsign.y)
let vsum = v(xdut.sum)
echo form2_op $state supply_a $&isupply sign_stage_a $&isign xp_v $&vxp xn_v $&vxn y_v $&vy sum_v $&vsum
destroy all
ac lin 1 2.3e9 2.3e9
let s21 = 2*v(rfout)
let gain = db(s21)
let phase = cph(s21)*180/pi
let s11 = db(2*v(port)-1)
let ratio = v(xdut.xsign.xn)/v(xdut.xsign.xp)
let balance = db(ratio)
let split = cph(ratio)*180/pi
echo form2_ac $state gain_db $&gain phase_deg $&phase s11_db $&s11 xn_over_xp_db $&balance xn_over_xp_deg $&split
set gain_s23 = "$&gain"
set phase_s23 = "$&phase"
destroy all
ac lin 11 2.2e9 2.4e9
let s11 = db(2*v(port)-1)
let s11max = vecmax(s11)
echo form2_s11 $state max_db_2p2_to_2p4ghz $&s11max
destroy all
ac lin 1 2.3e9 2.3e9
let h = mag(v(rfout))
set h = "$&h"
destroy all
* noise: the source and load resistors are noiseless, so onoise is all added
noise v(rfout) vs lin 1 2.3e9 2.3e9 1
setplot noise1
let src = $h^2*4*1.380649e-23*290*50
let f = 1 + onoise_spectrum^2/src
let nf = 10*log10(f)
echo form2_nf $state nf_db $&nf
let listed = 0
let t = ('onoise.m.xdut.xsign.xm0.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xm0 $&t
let t = ('onoise.m.xdut.xsign.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xm1 $&t
let t = ('onoise.m.xdut.xsign.xmp.msky130_fd_pr__pfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xmp $&t
let t = ('onoise.m.xdut.xsign.xmn.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xmn $&t
let t = ('onoise.m.xdut.xsign.xspi.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xspi $&t
let t = ('onoise.m.xdut.xsign.xsni.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xsni $&t
let t = ('onoise.m.xdut.xsign.xdpi.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdpi $&t
let t = ('onoise.m.xdut.xsign.xdni.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdni $&t
let t = ('onoise.m.xdut.xsign.xspq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xspq $&t
let t = ('onoise.m.xdut.xsign.xsnq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xsnq $&t
let t = ('onoise.m.xdut.xsign.xdpq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdpq $&t
let t = ('onoise.m.xdut.xsign.xdnq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdnq $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm1 $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm2 $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm3.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm3 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm1 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm2 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm3.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm3 $&t
let t = ('onoise_r.xdut.xsign.xrsh.rbody'^2 + 'onoise_r.xdut.xsign.xrsh.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrsh $&t
let t = ('onoise_r.xdut.xsign.xre0.rbody'^2 + 'onoise_r.xdut.xsign.xre0.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xre0 $&t
let t = ('onoise_r.xdut.xsign.xre1.rbody'^2 + 'onoise_r.xdut.xsign.xre1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xre1 $&t
let t = ('onoise_r.xdut.xsign.xry.rbody'^2 + 'onoise_r.xdut.xsign.xry.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xry $&t
let t = ('onoise_r.xdut.xsign.xrbp.rbody'^2 + 'onoise_r.xdut.xsign.xrbp.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbp $&t
let t = ('onoise_r.xdut.xsign.xrbp2.rbody'^2 + 'onoise_r.xdut.xsign.xrbp2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbp2 $&t
let t = ('onoise_r.xdut.xsign.xrvb.rbody'^2 + 'onoise_r.xdut.xsign.xrvb.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrvb $&t
let t = ('onoise_r.xdut.xsign.xrbn.rbody'^2 + 'onoise_r.xdut.xsign.xrbn.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbn $&t
let t = ('onoise_r.xdut.xsign.xrap.rbody'^2 + 'onoise_r.xdut.xsign.xrap.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrap $&t
let t = ('onoise_r.xdut.xsign.xran.rbody'^2 + 'onoise_r.xdut.xsign.xran.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xran $&t
let t = ('onoise_r.xdut.xsign.xrdi.rbody'^2 + 'onoise_r.xdut.xsign.xrdi.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdi $&t
let t = ('onoise_r.xdut.xsign.xrdq0.rbody'^2 + 'onoise_r.xdut.xsign.xrdq0.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdq0 $&t
let t = ('onoise_r.xdut.xsign.xrdq1.rbody'^2 + 'onoise_r.xdut.xsign.xrdq1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdq1 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr1 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr2.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr2 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr3.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr3.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr3 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr4.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr4.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr4 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr5.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr5.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr5 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr6.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr6.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr6 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr7.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr7.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr7 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr8.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr8.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr8 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr9.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr9.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr9 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr10.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr10.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr10 $&t
let t = ('onoise_r.xdut.xcore.xvga_i.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xvga_i.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xr1 $&t
let t = ('onoise_r.xdut.xcore.xvga_q.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xvga_q.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xr1 $&t
let t = ('onoise_r.xdut.xcore.xload.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr1 $&t
let t = ('onoise_r.xdut.xcore.xload.xr2.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr2 $&t
let t = ('onoise_r.xdut.xcore.xload.xr3.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr3.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr3 $&t
let t = ('onoise_r.xdut.xcore.xload.xr4.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr4.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr4 $&t
let t = ('onoise_r.xdut.xcore.xload.xr5.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr5.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr5 $&t
let t = ('onoise_r.xdut.xcore.xload.xr6.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr6.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr6 $&t
let t = ('onoise.m.xdut.xbuffer.x0.msky130_fd_pr__nfet_01v8_lvt'^2)/src
let listed = listed + t
echo form2_fterm $state xbuffer.x0 $&t
let t = ('onoise.m.xdut.xbuffer.x2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xbuffer.x2 $&t
let t = (onoise_rcoil^2)/src
let listed = listed + t
echo form2_fterm $state rcoil $&t
let rest = f - 1 - listed
echo form2_fterm $state rest $&rest
destroy all

* s38: words 24 and 19, signs 1 and 1
set state = s38
alter vwi0 dc = 0
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 1
alter vwq1 dc = 1
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 1
alter vsign_i dc = 1
alter vsign_q dc = 1
op
let isupply = -i(vsupply)
let isign = i(v.xdut.vsense)
let vxp = v(xdut.xsign.xp)
let vxn = v(xdut.xsign.xn)
let vy = v(xdut.xsign.y)
let vsum = v(xdut.sum)
echo form2_op $state supply_a $&isupply sign_stage_a $&isign xp_v $&vxp xn_v $&vxn y_v $&vy sum_v $&vsum
destroy all
ac lin 1 2.3e9 2.3e9
let s21 = 2*v(rfout)
let gain = db(s21)
let phase = cph(s21)*180/pi
let s11 = db(2*v(port)-1)
let ratio = v(xdut.xsign.xn)/v(xdut.xsign.xp)
let balance = db(ratio)
let split = cph(ratio)*180/pi
echo form2_ac $state gain_db $&gain phase_deg $&phase s11_db $&s11 xn_over_xp_db $&balance xn_over_xp_deg $&split
set gain_s38 = "$&gain"
set phase_s38 = "$&phase"
destroy all
ac lin 11 2.2e9 2.4e9
let s11 = db(2*v(port)-1)
let s11max = vecmax(s11)
echo form2_s11 $state max_db_2p2_to_2p4ghz $&s11max
destroy all
ac lin 1 2.3e9 2.3e9
let h = mag(v(rfout))
set h = "$&h"
destroy all
* noise: the source and load resistors are noiseless, so onoise is all added
noise v(rfout) vs lin 1 2.3e9 2.3e9 1
setplot noise1
let src = $h^2*4*1.380649e-23*290*50
let f = 1 + onoise_spectrum^2/src
let nf = 10*log10(f)
echo form2_nf $state nf_db $&nf
let listed = 0
let t = ('onoise.m.xdut.xsign.xm0.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xm0 $&t
let t = ('onoise.m.xdut.xsign.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xm1 $&t
let t = ('onoise.m.xdut.xsign.xmp.msky130_fd_pr__pfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xmp $&t
let t = ('onoise.m.xdut.xsign.xmn.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xmn $&t
let t = ('onoise.m.xdut.xsign.xspi.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xspi $&t
let t = ('onoise.m.xdut.xsign.xsni.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xsni $&t
let t = ('onoise.m.xdut.xsign.xdpi.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdpi $&t
let t = ('onoise.m.xdut.xsign.xdni.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdni $&t
let t = ('onoise.m.xdut.xsign.xspq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xspq $&t
let t = ('onoise.m.xdut.xsign.xsnq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xsnq $&t
let t = ('onoise.m.xdut.xsign.xdpq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdpq $&t
let t = ('onoise.m.xdut.xsign.xdnq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdnq $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm1 $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm2 $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm3.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm3 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm1 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm2 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm3.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm3 $&t
let t = ('onoise_r.xdut.xsign.xrsh.rbody'^2 + 'onoise_r.xdut.xsign.xrsh.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrsh $&t
let t = ('onoise_r.xdut.xsign.xre0.rbody'^2 + 'onoise_r.xdut.xsign.xre0.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xre0 $&t
let t = ('onoise_r.xdut.xsign.xre1.rbody'^2 + 'onoise_r.xdut.xsign.xre1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xre1 $&t
let t = ('onoise_r.xdut.xsign.xry.rbody'^2 + 'onoise_r.xdut.xsign.xry.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xry $&t
let t = ('onoise_r.xdut.xsign.xrbp.rbody'^2 + 'onoise_r.xdut.xsign.xrbp.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbp $&t
let t = ('onoise_r.xdut.xsign.xrbp2.rbody'^2 + 'onoise_r.xdut.xsign.xrbp2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbp2 $&t
let t = ('onoise_r.xdut.xsign.xrvb.rbody'^2 + 'onoise_r.xdut.xsign.xrvb.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrvb $&t
let t = ('onoise_r.xdut.xsign.xrbn.rbody'^2 + 'onoise_r.xdut.xsign.xrbn.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbn $&t
let t = ('onoise_r.xdut.xsign.xrap.rbody'^2 + 'onoise_r.xdut.xsign.xrap.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrap $&t
let t = ('onoise_r.xdut.xsign.xran.rbody'^2 + 'onoise_r.xdut.xsign.xran.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xran $&t
let t = ('onoise_r.xdut.xsign.xrdi.rbody'^2 + 'onoise_r.xdut.xsign.xrdi.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdi $&t
let t = ('onoise_r.xdut.xsign.xrdq0.rbody'^2 + 'onoise_r.xdut.xsign.xrdq0.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdq0 $&t
let t = ('onoise_r.xdut.xsign.xrdq1.rbody'^2 + 'onoise_r.xdut.xsign.xrdq1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdq1 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr1 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr2.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr2 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr3.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr3.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr3 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr4.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr4.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr4 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr5.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr5.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr5 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr6.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr6.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr6 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr7.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr7.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr7 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr8.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr8.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr8 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr9.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr9.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr9 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr10.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr10.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr10 $&t
let t = ('onoise_r.xdut.xcore.xvga_i.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xvga_i.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xr1 $&t
let t = ('onoise_r.xdut.xcore.xvga_q.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xvga_q.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xr1 $&t
let t = ('onoise_r.xdut.xcore.xload.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr1 $&t
let t = ('onoise_r.xdut.xcore.xload.xr2.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr2 $&t
let t = ('onoise_r.xdut.xcore.xload.xr3.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr3.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr3 $&t
let t = ('onoise_r.xdut.xcore.xload.xr4.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr4.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr4 $&t
let t = ('onoise_r.xdut.xcore.xload.xr5.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr5.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr5 $&t
let t = ('onoise_r.xdut.xcore.xload.xr6.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr6.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr6 $&t
let t = ('onoise.m.xdut.xbuffer.x0.msky130_fd_pr__nfet_01v8_lvt'^2)/src
let listed = listed + t
echo form2_fterm $state xbuffer.x0 $&t
let t = ('onoise.m.xdut.xbuffer.x2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xbuffer.x2 $&t
let t = (onoise_rcoil^2)/src
let listed = listed + t
echo form2_fterm $state rcoil $&t
let rest = f - 1 - listed
echo form2_fterm $state rest $&rest
destroy all

* s53: words 25 and 18, signs 0 and 1
set state = s53
alter vwi0 dc = 1
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 0
alter vwq1 dc = 1
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 1
alter vsign_i dc = 0
alter vsign_q dc = 1
op
let isupply = -i(vsupply)
let isign = i(v.xdut.vsense)
let vxp = v(xdut.xsign.xp)
let vxn = v(xdut.xsign.xn)
let vy = v(xdut.xsign.y)
let vsum = v(xdut.sum)
echo form2_op $state supply_a $&isupply sign_stage_a $&isign xp_v $&vxp xn_v $&vxn y_v $&vy sum_v $&vsum
destroy all
ac lin 1 2.3e9 2.3e9
let s21 = 2*v(rfout)
let gain = db(s21)
let phase = cph(s21)*180/pi
let s11 = db(2*v(port)-1)
let ratio = v(xdut.xsign.xn)/v(xdut.xsign.xp)
let balance = db(ratio)
let split = cph(ratio)*180/pi
echo form2_ac $state gain_db $&gain phase_deg $&phase s11_db $&s11 xn_over_xp_db $&balance xn_over_xp_deg $&split
set gain_s53 = "$&gain"
set phase_s53 = "$&phase"
destroy all
ac lin 11 2.2e9 2.4e9
let s11 = db(2*v(port)-1)
let s11max = vecmax(s11)
echo form2_s11 $state max_db_2p2_to_2p4ghz $&s11max
destroy all
ac lin 1 2.3e9 2.3e9
let h = mag(v(rfout))
set h = "$&h"
destroy all
* noise: the source and load resistors are noiseless, so onoise is all added
noise v(rfout) vs lin 1 2.3e9 2.3e9 1
setplot noise1
let src = $h^2*4*1.380649e-23*290*50
let f = 1 + onoise_spectrum^2/src
let nf = 10*log10(f)
echo form2_nf $state nf_db $&nf
let listed = 0
let t = ('onoise.m.xdut.xsign.xm0.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xm0 $&t
let t = ('onoise.m.xdut.xsign.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xm1 $&t
let t = ('onoise.m.xdut.xsign.xmp.msky130_fd_pr__pfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xmp $&t
let t = ('onoise.m.xdut.xsign.xmn.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xmn $&t
let t = ('onoise.m.xdut.xsign.xspi.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xspi $&t
let t = ('onoise.m.xdut.xsign.xsni.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xsni $&t
let t = ('onoise.m.xdut.xsign.xdpi.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdpi $&t
let t = ('onoise.m.xdut.xsign.xdni.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdni $&t
let t = ('onoise.m.xdut.xsign.xspq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xspq $&t
let t = ('onoise.m.xdut.xsign.xsnq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xsnq $&t
let t = ('onoise.m.xdut.xsign.xdpq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdpq $&t
let t = ('onoise.m.xdut.xsign.xdnq.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xdnq $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm1 $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm2 $&t
let t = ('onoise.m.xdut.xcore.xvga_i.xm3.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xm3 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm1.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm1 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm2 $&t
let t = ('onoise.m.xdut.xcore.xvga_q.xm3.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xm3 $&t
let t = ('onoise_r.xdut.xsign.xrsh.rbody'^2 + 'onoise_r.xdut.xsign.xrsh.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrsh $&t
let t = ('onoise_r.xdut.xsign.xre0.rbody'^2 + 'onoise_r.xdut.xsign.xre0.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xre0 $&t
let t = ('onoise_r.xdut.xsign.xre1.rbody'^2 + 'onoise_r.xdut.xsign.xre1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xre1 $&t
let t = ('onoise_r.xdut.xsign.xry.rbody'^2 + 'onoise_r.xdut.xsign.xry.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xry $&t
let t = ('onoise_r.xdut.xsign.xrbp.rbody'^2 + 'onoise_r.xdut.xsign.xrbp.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbp $&t
let t = ('onoise_r.xdut.xsign.xrbp2.rbody'^2 + 'onoise_r.xdut.xsign.xrbp2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbp2 $&t
let t = ('onoise_r.xdut.xsign.xrvb.rbody'^2 + 'onoise_r.xdut.xsign.xrvb.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrvb $&t
let t = ('onoise_r.xdut.xsign.xrbn.rbody'^2 + 'onoise_r.xdut.xsign.xrbn.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrbn $&t
let t = ('onoise_r.xdut.xsign.xrap.rbody'^2 + 'onoise_r.xdut.xsign.xrap.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrap $&t
let t = ('onoise_r.xdut.xsign.xran.rbody'^2 + 'onoise_r.xdut.xsign.xran.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xran $&t
let t = ('onoise_r.xdut.xsign.xrdi.rbody'^2 + 'onoise_r.xdut.xsign.xrdi.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdi $&t
let t = ('onoise_r.xdut.xsign.xrdq0.rbody'^2 + 'onoise_r.xdut.xsign.xrdq0.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdq0 $&t
let t = ('onoise_r.xdut.xsign.xrdq1.rbody'^2 + 'onoise_r.xdut.xsign.xrdq1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xsign.xrdq1 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr1 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr2.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr2 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr3.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr3.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr3 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr4.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr4.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr4 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr5.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr5.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr5 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr6.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr6.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr6 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr7.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr7.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr7 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr8.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr8.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr8 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr9.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr9.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr9 $&t
let t = ('onoise_r.xdut.xcore.xquad.xr10.rbody'^2 + 'onoise_r.xdut.xcore.xquad.xr10.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xquad.xr10 $&t
let t = ('onoise_r.xdut.xcore.xvga_i.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xvga_i.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_i.xr1 $&t
let t = ('onoise_r.xdut.xcore.xvga_q.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xvga_q.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xvga_q.xr1 $&t
let t = ('onoise_r.xdut.xcore.xload.xr1.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr1.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr1 $&t
let t = ('onoise_r.xdut.xcore.xload.xr2.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr2.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr2 $&t
let t = ('onoise_r.xdut.xcore.xload.xr3.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr3.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr3 $&t
let t = ('onoise_r.xdut.xcore.xload.xr4.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr4.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr4 $&t
let t = ('onoise_r.xdut.xcore.xload.xr5.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr5.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr5 $&t
let t = ('onoise_r.xdut.xcore.xload.xr6.rbody'^2 + 'onoise_r.xdut.xcore.xload.xr6.rhead'^2)/src
let listed = listed + t
echo form2_fterm $state xcore.xload.xr6 $&t
let t = ('onoise.m.xdut.xbuffer.x0.msky130_fd_pr__nfet_01v8_lvt'^2)/src
let listed = listed + t
echo form2_fterm $state xbuffer.x0 $&t
let t = ('onoise.m.xdut.xbuffer.x2.msky130_fd_pr__nfet_01v8'^2)/src
let listed = listed + t
echo form2_fterm $state xbuffer.x2 $&t
let t = (onoise_rcoil^2)/src
let listed = listed + t
echo form2_fterm $state rcoil $&t
let rest = f - 1 - listed
echo form2_fterm $state rest $&rest
destroy all

* i_plus: words 31 and 0, signs 0 and 0
set state = i_plus
alter vwi0 dc = 1
alter vwi1 dc = 1
alter vwi2 dc = 1
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 0
alter vwq1 dc = 0
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 0
alter vsign_i dc = 0
alter vsign_q dc = 0
op
let isupply = -i(vsupply)
let isign = i(v.xdut.vsense)
let vxp = v(xdut.xsign.xp)
let vxn = v(xdut.xsign.xn)
let vy = v(xdut.xsign.y)
let vsum = v(xdut.sum)
echo form2_op $state supply_a $&isupply sign_stage_a $&isign xp_v $&vxp xn_v $&vxn y_v $&vy sum_v $&vsum
destroy all
ac lin 1 2.3e9 2.3e9
let s21 = 2*v(rfout)
let gain = db(s21)
let phase = cph(s21)*180/pi
let s11 = db(2*v(port)-1)
let ratio = v(xdut.xsign.xn)/v(xdut.xsign.xp)
let balance = db(ratio)
let split = cph(ratio)*180/pi
echo form2_ac $state gain_db $&gain phase_deg $&phase s11_db $&s11 xn_over_xp_db $&balance xn_over_xp_deg $&split
set gain_i_plus = "$&gain"
set phase_i_plus = "$&phase"
destroy all

* i_minus: words 31 and 0, signs 1 and 0
set state = i_minus
alter vwi0 dc = 1
alter vwi1 dc = 1
alter vwi2 dc = 1
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 0
alter vwq1 dc = 0
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 0
alter vsign_i dc = 1
alter vsign_q dc = 0
op
let isupply = -i(vsupply)
let isign = i(v.xdut.vsense)
let vxp = v(xdut.xsign.xp)
let vxn = v(xdut.xsign.xn)
let vy = v(xdut.xsign.y)
let vsum = v(xdut.sum)
echo form2_op $state supply_a $&isupply sign_stage_a $&isign xp_v $&vxp xn_v $&vxn y_v $&vy sum_v $&vsum
destroy all
ac lin 1 2.3e9 2.3e9
let s21 = 2*v(rfout)
let gain = db(s21)
let phase = cph(s21)*180/pi
let s11 = db(2*v(port)-1)
let ratio = v(xdut.xsign.xn)/v(xdut.xsign.xp)
let balance = db(ratio)
let split = cph(ratio)*180/pi
echo form2_ac $state gain_db $&gain phase_deg $&phase s11_db $&s11 xn_over_xp_db $&balance xn_over_xp_deg $&split
set gain_i_minus = "$&gain"
set phase_i_minus = "$&phase"
destroy all

* q_plus: words 0 and 31, signs 0 and 0
set state = q_plus
alter vwi0 dc = 0
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 0
alter vwi4 dc = 0
alter vwq0 dc = 1
alter vwq1 dc = 1
alter vwq2 dc = 1
alter vwq3 dc = 1
alter vwq4 dc = 1
alter vsign_i dc = 0
alter vsign_q dc = 0
op
let isupply = -i(vsupply)
let isign = i(v.xdut.vsense)
let vxp = v(xdut.xsign.xp)
let vxn = v(xdut.xsign.xn)
let vy = v(xdut.xsign.y)
let vsum = v(xdut.sum)
echo form2_op $state supply_a $&isupply sign_stage_a $&isign xp_v $&vxp xn_v $&vxn y_v $&vy sum_v $&vsum
destroy all
ac lin 1 2.3e9 2.3e9
let s21 = 2*v(rfout)
let gain = db(s21)
let phase = cph(s21)*180/pi
let s11 = db(2*v(port)-1)
let ratio = v(xdut.xsign.xn)/v(xdut.xsign.xp)
let balance = db(ratio)
let split = cph(ratio)*180/pi
echo form2_ac $state gain_db $&gain phase_deg $&phase s11_db $&s11 xn_over_xp_db $&balance xn_over_xp_deg $&split
set gain_q_plus = "$&gain"
set phase_q_plus = "$&phase"
destroy all

* q_minus: words 0 and 31, signs 0 and 1
set state = q_minus
alter vwi0 dc = 0
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 0
alter vwi4 dc = 0
alter vwq0 dc = 1
alter vwq1 dc = 1
alter vwq2 dc = 1
alter vwq3 dc = 1
alter vwq4 dc = 1
alter vsign_i dc = 0
alter vsign_q dc = 1
op
let isupply = -i(vsupply)
let isign = i(v.xdut.vsense)
let vxp = v(xdut.xsign.xp)
let vxn = v(xdut.xsign.xn)
let vy = v(xdut.xsign.y)
let vsum = v(xdut.sum)
echo form2_op $state supply_a $&isupply sign_stage_a $&isign xp_v $&vxp xn_v $&vxn y_v $&vy sum_v $&vsum
destroy all
ac lin 1 2.3e9 2.3e9
let s21 = 2*v(rfout)
let gain = db(s21)
let phase = cph(s21)*180/pi
let s11 = db(2*v(port)-1)
let ratio = v(xdut.xsign.xn)/v(xdut.xsign.xp)
let balance = db(ratio)
let split = cph(ratio)*180/pi
echo form2_ac $state gain_db $&gain phase_deg $&phase s11_db $&s11 xn_over_xp_db $&balance xn_over_xp_deg $&split
set gain_q_minus = "$&gain"
set phase_q_minus = "$&phase"
destroy all

* phase of each sign state against its ideal place, and each flip against 180 degrees
let e = $phase_s23 - $phase_s8 - 90
if e > 180
let e = e - 360
end
if e <= -180
let e = e + 360
end
let g = $gain_s23 - $gain_s8
echo form2_state s23 phase_error_deg $&e gain_vs_s8_db $&g
let e = $phase_s38 - $phase_s8 - 180
if e > 180
let e = e - 360
end
if e <= -180
let e = e + 360
end
let g = $gain_s38 - $gain_s8
echo form2_state s38 phase_error_deg $&e gain_vs_s8_db $&g
let e = $phase_s53 - $phase_s8 - 270
if e > 180
let e = e - 360
end
if e <= -180
let e = e + 360
end
let g = $gain_s53 - $gain_s8
echo form2_state s53 phase_error_deg $&e gain_vs_s8_db $&g
let e = $phase_i_minus - $phase_i_plus - 180
if e > 180
let e = e - 360
end
if e <= -180
let e = e + 360
end
let g = $gain_i_minus - $gain_i_plus
echo form2_flip i phase_error_deg $&e amplitude_db $&g
let e = $phase_q_minus - $phase_q_plus - 180
if e > 180
let e = e - 360
end
if e <= -180
let e = e + 360
end
let g = $gain_q_minus - $gain_q_plus
echo form2_flip q phase_error_deg $&e amplitude_db $&g
.endc
.end
