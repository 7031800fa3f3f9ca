v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering VGA: the CS current is the same for every word, so the input stays put} 0 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=vbg}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=dump}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=sp}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=sn}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 1 0 {name=C1 model=cap_mim_m3_1 W=19.9 L=19.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} -170 0 0 0 {name=l1 lab=gate}
C {devices/lab_pin.sym} -230 0 0 0 {name=l2 lab=in}
T {3.2 pF, about 8x the gate load of the 250 um CS with Miller (about 0.4 pF). Four 19.9 um units, equal to one 40 x 40 um plate within 0.1% (the generator stops at 30 um). Bottom plate on the network side, where its capacitance to substrate loads the network less than a gate would. With the network on its own ground this value beats 1.8 pF by 0.3 dB of NF at ss_hot_lowrc, and 4.1 pF is 0.1 dB worse again} -280 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -100 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l3 lab=vbg}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l4 lab=gate}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l5 lab=vss}
T {about 11 kohm: 60x the CS gate reactance, so it neither loads nor adds much noise at 2.3 GHz} -80 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 W=250 L=0.15 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 20 70 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l9 lab=vss}
T {100 x 2.5 um, 50 times the two-finger vbg diode, 6.1 mA. Wider at nearly the same current lowers the gate-referred noise more than its extra gate load costs: 150 um gave 0.35 dB more NF at ss_hot_lowrc. The current moves with the word, because the DAC common mode moves the drain of this short device} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M2 W=150 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 0 0 0 {name=l10 lab=sp}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} -80 30 0 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} -80 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M3 W=150 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l14 lab=sn}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l15 lab=dump}
C {devices/lab_pin.sym} 120 30 0 0 {name=l16 lab=tail}
C {devices/lab_pin.sym} 120 0 0 0 {name=l17 lab=vss}
T {steering pair, 60 x 2.5 um at L = 0.15 each. The shortest channel gave 0.6 dB less NF at ss_hot_lowrc than L = 0.2 (states runs), at a larger I-Q angle move over the words. Narrower pairs lose isolation and span} -140 -60 0 0 0.2 0.2 {}
