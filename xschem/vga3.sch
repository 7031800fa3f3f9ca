v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering VGA with a third steering device: the tail current goes to out_p, out_n or dump} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -320 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -600 -290 0 0 {name=p2 lab=vbg}
C {devices/iopin.sym} -600 -260 0 0 {name=p3 lab=out_p}
C {devices/iopin.sym} -600 -230 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=dump}
C {devices/ipin.sym} -600 -170 0 0 {name=p6 lab=gp}
C {devices/ipin.sym} -600 -140 0 0 {name=p7 lab=gn}
C {devices/ipin.sym} -600 -110 0 0 {name=p8 lab=gd}
C {devices/iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=in}
T {coupling as in vga, 3.2 pF in four 19.9 um units: the CS device and its gate load are unchanged} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=gate}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=gate}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=in}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=vbg}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=vss}
T {about 11 kohm gate bias from vbg, as in vga} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M1 W=250 L=0.15 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 lab=vss}
T {CS device as in vga, 6.1 mA in every state, so the input match and the network balance stay put} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 W=150 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l16 lab=out_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 lab=vss}
T {steering to out_p, equal to the vga pair so full-scale steering and span are kept} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3 W=150 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l20 lab=out_n}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l23 lab=vss}
T {steering to out_n, equal to M2 so both loads see the same output admittance and phase} 1340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4 W=150 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l24 lab=dump}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l25 lab=gd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l27 lab=vss}
T {steering to the dump, equal to M2; the unselected output device has its gate at vss} 1540 50 0 0 0.15 0.15 {}
