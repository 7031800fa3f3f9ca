v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5-bit binary current-steering DAC for the VGA steering gates} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p1 lab=b4}
C {devices/ipin.sym} -400 -310 0 0 {name=p2 lab=b3}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -400 -250 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=b0}
C {devices/ipin.sym} -400 -190 0 0 {name=p6 lab=iunit}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=sp}
C {devices/opin.sym} -400 -130 0 0 {name=p8 lab=sn}
C {devices/iopin.sym} -400 -100 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -70 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 400 0 0 {name=M1 W=1.5 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 370 0 0 {name=l1 lab=iunit}
C {devices/lab_pin.sym} -120 400 0 0 {name=l2 lab=iunit}
C {devices/lab_pin.sym} -80 430 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -80 400 0 0 {name=l4 lab=vss}
T {unit diode, 1.5/1.5 um at 10 uA: matches to a few percent, and the shared gate line recovers from a code step well inside 50 ns. Drawn as the end unit of the 40-finger source row, a shorted dummy finger outside it} -60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=M2 W=9 L=1.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 170 0 0 {name=l5 lab=sp}
C {devices/lab_pin.sym} -120 200 0 0 {name=l6 lab=iunit}
C {devices/lab_pin.sym} -80 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -80 200 0 0 {name=l8 lab=vss}
T {6 always-on units into the sp load: word 0 sits further below balance than word 31 above it, for isolation} -60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R1 W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l9 lab=load_top}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l10 lab=sp}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=R3 W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l164 lab=load_top}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 -500 0 0 {name=R4 W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -530 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 450 -470 0 0 {name=l167 lab=load_top}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=R5 W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l170 lab=load_top}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 -500 0 0 {name=R6 W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -530 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 750 -470 0 0 {name=l173 lab=load_top}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -500 0 0 {name=R7 W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l176 lab=load_top}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 -500 0 0 {name=R8 W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -530 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1050 -470 0 0 {name=l179 lab=load_top}
C {devices/lab_pin.sym} 1030 -500 0 0 {name=l180 lab=vss}
T {common-mode shift, six load units in parallel (250 ohm). The constant 37 units through it drop sp and sn together by 93 mV at tt and 110 mV at ff_hot_highrc, which lowers the VGA tail and moves margin from the CS device to the steering pair, whose drain sits lowest at word pair (31, 31). The steering pair then keeps 0.13 V at ff_hot_highrc and the CS device 0.26 V at ss_hot. Built from the load unit, so the shift tracks the loads over corners} 300 -620 0 0 0.2 0.2 {}
T {sp load, 2.85 x 12 um, 1.5 kohm: 15 mV a unit, word 0 at -0.57 V, word 31 at +0.38 V, contacts under 10 percent} 320 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=R2 W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l12 lab=load_top}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l13 lab=sn}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=vss}
T {sn load, same as R1} 620 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l15 lab=sp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l16 lab=vss}
T {30 x 30 um, 1.8 pF: RF ground for the steering gate, 3 ns with the load} 320 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 lab=sn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 lab=vss}
T {same as C1} 620 10 0 0 0.2 0.2 {}
T {sp and sn wiring comes from the extracted layout: about 95 fF each to vss, nearly all of it the MIM's own plate-to-plate term} 900 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M10 W=1.5 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l23 lab=t0}
C {devices/lab_pin.sym} 280 400 0 0 {name=l24 lab=iunit}
C {devices/lab_pin.sym} 320 430 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l26 lab=vss}
T {1 unit, 10 uA, the source row's other end unit, also inside a shorted dummy} 340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l27 lab=sp}
C {devices/lab_pin.sym} 180 250 0 0 {name=l28 lab=b0_n}
C {devices/lab_pin.sym} 220 280 0 0 {name=l29 lab=t0}
C {devices/lab_pin.sym} 220 250 0 0 {name=l30 lab=vss}
T {switch to sp, 0.5 um: 10 uA with a small drop from a 1.8 V gate} 240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l31 lab=sn}
C {devices/lab_pin.sym} 380 250 0 0 {name=l32 lab=b0_t}
C {devices/lab_pin.sym} 420 280 0 0 {name=l33 lab=t0}
C {devices/lab_pin.sym} 420 250 0 0 {name=l34 lab=vss}
T {switch to sn, on when the bit is 1} 440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l35 lab=b0_n}
C {devices/lab_pin.sym} 180 600 0 0 {name=l36 lab=b0}
C {devices/lab_pin.sym} 220 570 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l38 lab=vdd}
T {minimum inverter: under 10 fF of switch gate} 240 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l39 lab=b0_n}
C {devices/lab_pin.sym} 180 700 0 0 {name=l40 lab=b0}
C {devices/lab_pin.sym} 220 730 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l42 lab=vss}
T {minimum} 240 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l43 lab=b0_t}
C {devices/lab_pin.sym} 380 600 0 0 {name=l44 lab=b0_n}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l46 lab=vdd}
T {second inverter gives the true phase} 440 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l47 lab=b0_t}
C {devices/lab_pin.sym} 380 700 0 0 {name=l48 lab=b0_n}
C {devices/lab_pin.sym} 420 730 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l50 lab=vss}
T {minimum} 440 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M20 W=3 L=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l51 lab=t1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l52 lab=iunit}
C {devices/lab_pin.sym} 820 430 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l54 lab=vss}
T {2 units, 20 uA} 840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l55 lab=sp}
C {devices/lab_pin.sym} 680 250 0 0 {name=l56 lab=b1_n}
C {devices/lab_pin.sym} 720 280 0 0 {name=l57 lab=t1}
C {devices/lab_pin.sym} 720 250 0 0 {name=l58 lab=vss}
T {switch to sp, 0.5 um: 20 uA with a small drop from a 1.8 V gate} 740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l59 lab=sn}
C {devices/lab_pin.sym} 880 250 0 0 {name=l60 lab=b1_t}
C {devices/lab_pin.sym} 920 280 0 0 {name=l61 lab=t1}
C {devices/lab_pin.sym} 920 250 0 0 {name=l62 lab=vss}
T {switch to sn, on when the bit is 1} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l63 lab=b1_n}
C {devices/lab_pin.sym} 680 600 0 0 {name=l64 lab=b1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 720 600 0 0 {name=l66 lab=vdd}
T {minimum inverter: under 10 fF of switch gate} 740 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l67 lab=b1_n}
C {devices/lab_pin.sym} 680 700 0 0 {name=l68 lab=b1}
C {devices/lab_pin.sym} 720 730 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 720 700 0 0 {name=l70 lab=vss}
T {minimum} 740 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l71 lab=b1_t}
C {devices/lab_pin.sym} 880 600 0 0 {name=l72 lab=b1_n}
C {devices/lab_pin.sym} 920 570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l74 lab=vdd}
T {second inverter gives the true phase} 940 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l75 lab=b1_t}
C {devices/lab_pin.sym} 880 700 0 0 {name=l76 lab=b1_n}
C {devices/lab_pin.sym} 920 730 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 920 700 0 0 {name=l78 lab=vss}
T {minimum} 940 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M30 W=6 L=1.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l79 lab=t2}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l80 lab=iunit}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l82 lab=vss}
T {4 units, 40 uA} 1340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l83 lab=sp}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l84 lab=b2_n}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l85 lab=t2}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l86 lab=vss}
T {switch to sp, 1 um: 40 uA with a small drop from a 1.8 V gate} 1240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l87 lab=sn}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l88 lab=b2_t}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l89 lab=t2}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l90 lab=vss}
T {switch to sn, on when the bit is 1} 1440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l91 lab=b2_n}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l92 lab=b2}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l94 lab=vdd}
T {minimum inverter: under 10 fF of switch gate} 1240 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l95 lab=b2_n}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l96 lab=b2}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l98 lab=vss}
T {minimum} 1240 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l99 lab=b2_t}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l100 lab=b2_n}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l102 lab=vdd}
T {second inverter gives the true phase} 1440 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l103 lab=b2_t}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l104 lab=b2_n}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l106 lab=vss}
T {minimum} 1440 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M40 W=12 L=1.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l107 lab=t3}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l108 lab=iunit}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l110 lab=vss}
T {8 units, 80 uA} 1840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 250 0 0 {name=M41 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l111 lab=sp}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l112 lab=b3_n}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l113 lab=t3}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l114 lab=vss}
T {switch to sp, 2 um: 80 uA with a small drop from a 1.8 V gate} 1740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 250 0 0 {name=M42 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l115 lab=sn}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l116 lab=b3_t}
C {devices/lab_pin.sym} 1920 280 0 0 {name=l117 lab=t3}
C {devices/lab_pin.sym} 1920 250 0 0 {name=l118 lab=vss}
T {switch to sn, on when the bit is 1} 1940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l119 lab=b3_n}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l120 lab=b3}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l122 lab=vdd}
T {minimum inverter: under 10 fF of switch gate} 1740 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l123 lab=b3_n}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l124 lab=b3}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l126 lab=vss}
T {minimum} 1740 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l127 lab=b3_t}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l128 lab=b3_n}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l130 lab=vdd}
T {second inverter gives the true phase} 1940 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l131 lab=b3_t}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l132 lab=b3_n}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l134 lab=vss}
T {minimum} 1940 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M50 W=24 L=1.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l135 lab=t4}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l136 lab=iunit}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l138 lab=vss}
T {16 units, 160 uA} 2340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=M51 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l139 lab=sp}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l140 lab=b4_n}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l141 lab=t4}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l142 lab=vss}
T {switch to sp, 4 um: 160 uA with a small drop from a 1.8 V gate} 2240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M52 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l143 lab=sn}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l144 lab=b4_t}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l145 lab=t4}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l146 lab=vss}
T {switch to sn, on when the bit is 1} 2440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=M53 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l147 lab=b4_n}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l148 lab=b4}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l150 lab=vdd}
T {minimum inverter: under 10 fF of switch gate} 2240 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l151 lab=b4_n}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l152 lab=b4}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l154 lab=vss}
T {minimum} 2240 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l155 lab=b4_t}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l156 lab=b4_n}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l158 lab=vdd}
T {second inverter gives the true phase} 2440 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l159 lab=b4_t}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l160 lab=b4_n}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l162 lab=vss}
T {minimum} 2440 710 0 0 0.2 0.2 {}
