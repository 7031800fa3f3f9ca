v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage for four quadrants: AC-coupled source-coupled pair on sum_p and sum_n, then a follower into 50 ohm} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -320 0 0 {name=p1 lab=sum_p}
C {devices/iopin.sym} -600 -290 0 0 {name=p2 lab=sum_n}
C {devices/iopin.sym} -600 -260 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -600 -230 0 0 {name=p4 lab=vbuf}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -170 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=gp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=sum_p}
T {input coupling, about 1.1 pF, ten times the pair gate load. Bottom plate on sum_p, where its substrate capacitance is a small part of the node} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=gn}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=sum_n}
T {as C1, so Hn matches Hp} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vss}
T {about 8.8 kohm, RC 9.7 ns: a quadrant change of 0.5 V at sum_p decays within the settling budget} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 lab=vcm}
C {devices/lab_pin.sym} 600 30 0 0 {name=l9 lab=gn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 780 0 0 0 {name=l13 lab=vss}
T {divider, vcm near 1.3 V at tt: at 1.07 V the tail fell to 0.17 V at ss_hot and |Hn/Hp| grew from 1.7 to 4.4 dB} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R4 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {1.8 pF holds vcm quiet, so the bias resistors' noise stays off the gates} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M1 W=100 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l19 lab=drp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=gp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 lab=vss}
T {pair, 40 x 2.5 um at 2.3 mA a side: gm 24.5 mS at tt, 2 Id/gm near 0.19 V. Sized for gm within the 13 mA; wider only lowers Vov and P1dB} 1340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M2 W=100 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l23 lab=drn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l24 lab=gn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l26 lab=vss}
T {output side: drn rises with sum_p and falls with sum_n} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3 W=125.0 L=0.15 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 lab=bias}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l30 lab=vss}
T {tail, 50 fingers of the 2.5/0.15 vbuf diode, 4.6 mA at 0.43 V (0.35 V at ss_hot). Half its noise reaches drn, because only one side is used: the largest noise term} 1740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R7 W=5.73 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 0 330 0 0 {name=l32 lab=drn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=vss}
T {drain load, one 160 ohm bar: about 1.9 from sum_p to drn and a 0.37 V drop, which keeps the follower source current in saturation} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R9 W=5.73 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 200 330 0 0 {name=l35 lab=drp}
C {devices/lab_pin.sym} 180 300 0 0 {name=l36 lab=vss}
T {equal load on the other side, so both inputs see the same Miller capacitance} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R11 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l37 lab=bias}
C {devices/lab_pin.sym} 400 330 0 0 {name=l38 lab=vbuf}
C {devices/lab_pin.sym} 380 300 0 0 {name=l39 lab=vss}
T {11 kohm and 1.8 pF, as in buffer: both current sources held to this cell's vss} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l40 lab=bias}
C {devices/lab_pin.sym} 600 330 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M4 W=375 L=0.15 nf=150 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l43 lab=drn}
C {devices/lab_pin.sym} 820 330 0 0 {name=l44 lab=src}
C {devices/lab_pin.sym} 820 300 0 0 {name=l45 lab=src}
T {the buffer's follower, low Vt in its own p-well over a deep n-well, body on src} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M5 W=200 L=0.15 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l46 lab=src}
C {devices/lab_pin.sym} 980 300 0 0 {name=l47 lab=bias}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l49 lab=vss}
T {follower current source, 80 fingers, 8 mA as in buffer} 940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l50 lab=block}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l51 lab=src}
T {DC block, nine 30 x 30 um, 16.4 pF, bottom plates on src as in buffer} 1140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l52 lab=block}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l53 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l54 lab=block}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l55 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l56 lab=block}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l57 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l58 lab=block}
C {devices/lab_pin.sym} 0 630 0 0 {name=l59 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l60 lab=block}
C {devices/lab_pin.sym} 200 630 0 0 {name=l61 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l62 lab=block}
C {devices/lab_pin.sym} 400 630 0 0 {name=l63 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l64 lab=block}
C {devices/lab_pin.sym} 600 630 0 0 {name=l65 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l66 lab=block}
C {devices/lab_pin.sym} 800 630 0 0 {name=l67 lab=src}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R20 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l68 lab=out}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l69 lab=block}
C {devices/lab_pin.sym} 980 600 0 0 {name=l70 lab=vss}
T {back-termination of the buffer, seven 172 ohm bars, 24.6 ohm} 940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R21 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l71 lab=out}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l72 lab=block}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R22 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l74 lab=out}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l75 lab=block}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R23 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l78 lab=block}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R24 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l80 lab=out}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l81 lab=block}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R25 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l83 lab=out}
C {devices/lab_pin.sym} 0 930 0 0 {name=l84 lab=block}
C {devices/lab_pin.sym} -20 900 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=R26 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l86 lab=out}
C {devices/lab_pin.sym} 200 930 0 0 {name=l87 lab=block}
C {devices/lab_pin.sym} 180 900 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=C30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 400 930 0 0 {name=l90 lab=vss}
T {own decoupling, six 30 x 30 um, 10.9 pF, as in buffer} 340 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=C31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 600 930 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 800 930 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=C35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 1600 900 0 0 {name=C40 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l101 lab=gp}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l102 lab=vss}
T {wire estimate, coupling plate to gate} 1540 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 900 0 0 {name=C41 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l103 lab=gn}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 0 1200 0 0 {name=C42 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l105 lab=tail}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l106 lab=vss}
T {wire estimate, pair sources to the tail} -60 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1200 0 0 {name=C43 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l107 lab=drn}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l108 lab=vss}
T {wire estimate, drain to the follower gate} 140 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1200 0 0 {name=C44 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l109 lab=drp}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 600 1200 0 0 {name=C45 m=1 value=50f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l111 lab=src}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l112 lab=vss}
T {wire estimate, follower source to the DC block} 540 1250 0 0 0.15 0.15 {}
