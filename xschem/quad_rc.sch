v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC-CR quadrature network: equal R and C in both branches and equal loads keep outi and outq exactly 90 degrees apart} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=outi}
C {devices/iopin.sym} -400 -190 0 0 {name=p3 lab=outq}
C {devices/iopin.sym} -400 -160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 1 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -270 0 0 0 {name=l1 lab=split}
C {devices/lab_pin.sym} -330 0 0 0 {name=l2 lab=rfin}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 0 1 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -230 0 0 0 {name=l1_1 lab=split}
C {devices/lab_pin.sym} -290 0 0 0 {name=l2_1 lab=rfin}
T {DC block, 3.6 pF: -j19 ohm, tuned out with the 5.5 nH input coil. Bottom plates on rfin, over the deep n-well under the network, which is tapped to vss} -380 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -140 -100 0 0 {name=R1 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 -130 0 0 {name=lri1 lab=split}
C {devices/lab_pin.sym} -140 -70 0 0 {name=lrim1 lab=outi}
C {devices/lab_pin.sym} -160 -100 0 0 {name=lrib1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 -100 0 0 {name=R2 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 -130 0 0 {name=lri2 lab=split}
C {devices/lab_pin.sym} -80 -70 0 0 {name=lrim2 lab=outi}
C {devices/lab_pin.sym} -100 -100 0 0 {name=lrib2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -20 -100 0 0 {name=R3 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -130 0 0 {name=lri3 lab=split}
C {devices/lab_pin.sym} -20 -70 0 0 {name=lrim3 lab=outi}
C {devices/lab_pin.sym} -40 -100 0 0 {name=lrib3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 -100 0 0 {name=R4 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -130 0 0 {name=lri4 lab=split}
C {devices/lab_pin.sym} 40 -70 0 0 {name=lrim4 lab=outi}
C {devices/lab_pin.sym} 20 -100 0 0 {name=lrib4 lab=vss}
T {RC branch series R: four 680 ohm bars in parallel (170 ohm), 1.65 times the first cut. A higher level lifts the gates against the VGA and summer noise until S11 runs out (-14.5 dB at ss_hot here, -13.1 dB at 1.8 times). With the capacitors it also sets w R C = 1.17 at tt, on purpose: the CR branch is the weak one at low passives, where NF is worst} -160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -140 100 0 0 {name=R5 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 70 0 0 {name=lrq5 lab=outq}
C {devices/lab_pin.sym} -140 130 0 0 {name=lrqm5 lab=vss}
C {devices/lab_pin.sym} -160 100 0 0 {name=lrqb5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 100 0 0 {name=R6 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 70 0 0 {name=lrq6 lab=outq}
C {devices/lab_pin.sym} -80 130 0 0 {name=lrqm6 lab=vss}
C {devices/lab_pin.sym} -100 100 0 0 {name=lrqb6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -20 100 0 0 {name=R7 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 70 0 0 {name=lrq7 lab=outq}
C {devices/lab_pin.sym} -20 130 0 0 {name=lrqm7 lab=vss}
C {devices/lab_pin.sym} -40 100 0 0 {name=lrqb7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 100 0 0 {name=R8 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 70 0 0 {name=lrq8 lab=outq}
C {devices/lab_pin.sym} 40 130 0 0 {name=lrqm8 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=lrqb8 lab=vss}
T {CR branch shunt R: the same four bars, to vss like every shunt and DC return} -160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l3 lab=outi}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l4 lab=vss}
T {RC shunt C, 0.45 pF: w R C = 1.17 at tt with the 170 ohm bars. The VGA loads are equal on both outputs, so they drop out of the I/Q ratio, which is j w R C. Set 1.4 dB above unity because the CR branch is the weak one at low passives, the worst NF corner} 220 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 1 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 230 100 0 0 {name=l5 lab=outq}
C {devices/lab_pin.sym} 170 100 0 0 {name=l6 lab=split}
T {CR series C: equal to the RC shunt C. Bottom plate on split, so neither output carries a plate and both stay equally loaded} 220 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=R9 W=0.35 L=4.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l7 lab=outi}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R10 W=0.35 L=4.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l10 lab=outq}
C {devices/lab_pin.sym} 400 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l12 lab=vss}
T {equal 5.5 kohm DC returns on both outputs: outi has no other DC path, and equal loads keep quadrature} 420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 200 1 0 {name=C4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -230 200 0 0 {name=l27 lab=rfin}
C {devices/lab_pin.sym} -290 200 0 0 {name=l28 lab=vss}
T {input match shunt arm, 0.15 pF: with the coil an L match that lifts the network's impedance level. Top plate on rfin, so its bottom plate sits on the network's ground} -380 230 0 0 0.2 0.2 {}
