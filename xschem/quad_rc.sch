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
C {devices/iopin.sym} -400 -130 0 0 {name=p5 lab=sub}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 1 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -270 0 0 0 {name=l1 lab=split}
C {devices/lab_pin.sym} -330 0 0 0 {name=l2 lab=rfin}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 0 1 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -230 0 0 0 {name=l1_1 lab=split}
C {devices/lab_pin.sym} -290 0 0 0 {name=l2_1 lab=rfin}
T {DC block, 3.6 pF: -j19 ohm, tuned out by the 5.0 nH input coil. Bottom plates on rfin: their 180 fF, to the deep n-well under the network, is the shunt arm of an L match with the coil, which lifts the network's impedance level} -380 30 0 0 0.2 0.2 {}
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
C {devices/capa.sym} 600 -100 0 0 {name=Cw1 value=20f m=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l13 lab=rfin}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l14 lab=vss}
C {devices/capa.sym} 660 -100 0 0 {name=Cw2 value=10f m=1}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l15 lab=split}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 720 -100 0 0 {name=Cw3 value=15f m=1}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l17 lab=outi}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 780 -100 0 0 {name=Cw4 value=15f m=1}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l19 lab=outq}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l20 lab=vss}
T {wire estimates until drawn: input strap, split node, equal routes to both VGA gates} 600 -30 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 -100 0 0 {name=Cp1 value=180f m=1}
C {devices/lab_pin.sym} 840 -130 0 0 {name=l21 lab=rfin}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 900 -100 0 0 {name=Cp2 value=22f m=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l23 lab=split}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l24 lab=vss}
T {MIM bottom plates, 5% of each MIM to what lies below: DC block on rfin, CR series C on split. The whole network sits over a deep n-well tied to vss, so the plate, wire and resistor-body currents return with the input current and not through the core ground. Over the bare substrate the DC block's plate alone bounced the die under sum: span 86.5 deg, against 89.6 with it over the well} 840 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 840 100 0 0 {name=D1 model=model__parasitic__diode_ps2dn area=6000 perim=320 spiceprefix=X}
C {devices/lab_pin.sym} 840 130 0 0 {name=l25 lab=sub}
C {devices/lab_pin.sym} 840 70 0 0 {name=l26 lab=vss}
T {the well under the network, about 100 x 60 um, to the substrate} 860 100 0 0 0.2 0.2 {}
