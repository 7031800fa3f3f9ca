v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower into 50 ohm: its body sits in its own deep n-well, tied to its source} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=sum}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -190 0 0 {name=p3 lab=vbuf}
C {devices/iopin.sym} -400 -160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -130 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 W=150 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=sum}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=src}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=src}
T {follower, 60 x 2.5 um: about 50 mS at 8 mA, small enough that its input keeps the summer pole far out} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=200 L=0.15 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=vbuf}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 lab=src}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {current source, 80 x 2.5 um: 80 times the vbuf diode, 8 mA, twice the peak load current at compression} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 -100 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=700 perim=110 spiceprefix=X}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l9 lab=src}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l10 lab=vdd}
T {isolated p-well to deep n-well junction of M1, about 35 x 20 um, deep n-well at vdd} 220 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 1 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 330 0 0 0 {name=l11 lab=src}
C {devices/lab_pin.sym} 270 0 0 0 {name=l12 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 1 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 370 0 0 0 {name=l11_1 lab=src}
C {devices/lab_pin.sym} 310 0 0 0 {name=l12_1 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 1 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 410 0 0 0 {name=l11_2 lab=src}
C {devices/lab_pin.sym} 350 0 0 0 {name=l12_2 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 1 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 0 0 0 {name=l11_3 lab=src}
C {devices/lab_pin.sym} 390 0 0 0 {name=l12_3 lab=out}
T {DC block, 7.2 pF: -j10 ohm in series with the 50 ohm load} 220 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -100 0 0 {name=Cw1 value=30f m=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l13 lab=src}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l14 lab=vss}
C {devices/capa.sym} 660 -100 0 0 {name=Cw2 value=30f m=1}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l16 lab=vss}
T {wire estimates until drawn: source strap, output route to the pad} 600 -30 0 0 0.2 0.2 {}
