v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias references: diode-connected, no loop} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -400 -310 0 0 {name=p2 lab=idac}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=vbg}
C {devices/opin.sym} -400 -250 0 0 {name=p4 lab=vbuf}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=iunit_i}
C {devices/opin.sym} -400 -190 0 0 {name=p6 lab=iunit_q}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -130 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=bdrain}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {one 2.5 um finger, the unit of the buffer source (80x, 8 mA) and of the VGA reference copy M11} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -150 0 0 {name=R1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l5 lab=vref}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l6 lab=vbg}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l7 lab=vss}
T {about 10 kohm, no DC current: with C1 it keeps the VGA reference and wire pickup off vbg} 220 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l8 lab=vbg}
C {devices/lab_pin.sym} 200 130 0 0 {name=l9 lab=vss}
T {four 22.4 um units, 4.08 pF: 17 ohm at 2.3 GHz, so the two gate resistors see a quiet vbg. The generator stops at 30 um, and 22.4 rather than 22.5 keeps the total at one 45 um plate's value} 220 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=R2 W=1.41 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l11 lab=bdrain}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l12 lab=vss}
T {drain resistor, 3 kohm: drops 0.3 V so M1 sits at the 0.6 V drain of its copies, which at L = 0.15 um would run 10 percent low against a plain diode} 20 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -150 0 0 {name=R3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l14 lab=vbuf}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l15 lab=vss}
T {about 10 kohm, no DC current: the buffer source shares the M1 gate, filtered apart from vbg} 920 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=C2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l26 lab=vbuf}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l27 lab=vss}
T {same as C1} 1120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=3 L=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l28 lab=idac}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l29 lab=idac}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l31 lab=vss}
T {two 1.5/1.5 um units as in the DAC, 20 uA} 1540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 W=3 L=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l32 lab=pdac}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l33 lab=idac}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l35 lab=vss}
T {copy of M6} 1840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=M8 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l36 lab=pdac}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l37 lab=pdac}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l39 lab=vdd}
T {two 4/1 um units, 20 uA} 1840 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=M9 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -220 0 0 {name=l40 lab=iunit_i}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l41 lab=pdac}
C {devices/lab_pin.sym} 2120 -280 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2120 -250 0 0 {name=l43 lab=vdd}
T {one unit, 10 uA to dac5_i} 2140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=M10 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -220 0 0 {name=l44 lab=iunit_q}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l45 lab=pdac}
C {devices/lab_pin.sym} 2420 -280 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2420 -250 0 0 {name=l47 lab=vdd}
T {one unit, 10 uA to dac5_q} 2440 -240 0 0 0.2 0.2 {}
T {VGA reference: a copy of ibias, scaled 7:6 by a pmos mirror into its own diode, so the VGA and buffer ratios are set apart} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M11 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l56 lab=pref}
C {devices/lab_pin.sym} -20 800 0 0 {name=l57 lab=ibias}
C {devices/lab_pin.sym} 20 830 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l59 lab=vss}
T {copy of M1, 100 uA. The pmos diode holds its drain near M1's 0.6 V, which matters at L = 0.15 um} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M12 W=48 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l64 lab=pref}
C {devices/lab_pin.sym} 420 630 0 0 {name=l65 lab=pref}
C {devices/lab_pin.sym} 420 600 0 0 {name=l66 lab=vdd}
T {six 8/0.5 um units: pfet_01v8 needs about 1.1 V here, so the units are wide} 440 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M13 W=56 L=0.5 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l68 lab=pref}
C {devices/lab_pin.sym} 620 630 0 0 {name=l69 lab=vref}
C {devices/lab_pin.sym} 620 600 0 0 {name=l70 lab=vdd}
T {seven units, 117 uA} 640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=R5 W=1.41 L=9.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l71 lab=vref}
C {devices/lab_pin.sym} 800 730 0 0 {name=l72 lab=vdrain}
C {devices/lab_pin.sym} 780 700 0 0 {name=l73 lab=vss}
T {2.25 kohm: the same 0.3 V drop as R2} 820 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M14 W=5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l74 lab=vdrain}
C {devices/lab_pin.sym} 980 800 0 0 {name=l75 lab=vref}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l77 lab=vss}
T {two 2.5 um fingers: the VGA CS (100 fingers) runs 50x, 6.1 mA at tt} 1040 810 0 0 0.2 0.2 {}
