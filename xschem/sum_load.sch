v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Summing load shared by both VGAs, with the supply decoupling placed beside it} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=sum}
C {devices/iopin.sym} -400 -190 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -140 -100 0 0 {name=R1 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 -130 0 0 {name=lp1 lab=vdd}
C {devices/lab_pin.sym} -140 -70 0 0 {name=lm1 lab=sum}
C {devices/lab_pin.sym} -160 -100 0 0 {name=lb1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 -100 0 0 {name=R2 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 -130 0 0 {name=lp2 lab=vdd}
C {devices/lab_pin.sym} -80 -70 0 0 {name=lm2 lab=sum}
C {devices/lab_pin.sym} -100 -100 0 0 {name=lb2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -20 -100 0 0 {name=R3 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -130 0 0 {name=lp3 lab=vdd}
C {devices/lab_pin.sym} -20 -70 0 0 {name=lm3 lab=sum}
C {devices/lab_pin.sym} -40 -100 0 0 {name=lb3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 -100 0 0 {name=R4 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -130 0 0 {name=lp4 lab=vdd}
C {devices/lab_pin.sym} 40 -70 0 0 {name=lm4 lab=sum}
C {devices/lab_pin.sym} 20 -100 0 0 {name=lb4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -100 0 0 {name=R5 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -130 0 0 {name=lp5 lab=vdd}
C {devices/lab_pin.sym} 100 -70 0 0 {name=lm5 lab=sum}
C {devices/lab_pin.sym} 80 -100 0 0 {name=lb5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 -100 0 0 {name=R6 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -130 0 0 {name=lp6 lab=vdd}
C {devices/lab_pin.sym} 160 -70 0 0 {name=lm6 lab=sum}
C {devices/lab_pin.sym} 140 -100 0 0 {name=lb6 lab=vss}
T {six 342 ohm bars in parallel, 57 ohm: gm R near 2.3 at 6 mA. The full 12 mA of word pair (31,31) leaves every steering device 0.13 V out of triode at ss_hot, where the bars are 14% high, against the 0.1 V needed, so the load has no more room} -160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -100 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l1_1 lab=vdd}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l2_1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -100 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l1_2 lab=vdd}
C {devices/lab_pin.sym} 380 -70 0 0 {name=l2_2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -100 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l1_3 lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l2_3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -100 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l1_4 lab=vdd}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l2_4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l1_5 lab=vdd}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l2_5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -100 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l1_6 lab=vdd}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l2_6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -100 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l1_7 lab=vdd}
C {devices/lab_pin.sym} 580 -70 0 0 {name=l2_7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -100 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l1_8 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l2_8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -100 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l1_9 lab=vdd}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l2_9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C110 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l1_10 lab=vdd}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l2_10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -100 0 0 {name=C111 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -130 0 0 {name=l1_11 lab=vdd}
C {devices/lab_pin.sym} 740 -70 0 0 {name=l2_11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -100 0 0 {name=C112 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l1_12 lab=vdd}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l2_12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -100 0 0 {name=C113 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l1_13 lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l2_13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -100 0 0 {name=C114 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -130 0 0 {name=l1_14 lab=vdd}
C {devices/lab_pin.sym} 860 -70 0 0 {name=l2_14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=C115 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l1_15 lab=vdd}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l2_15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -100 0 0 {name=C116 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -130 0 0 {name=l1_16 lab=vdd}
C {devices/lab_pin.sym} 940 -70 0 0 {name=l2_16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -100 0 0 {name=C117 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -130 0 0 {name=l1_17 lab=vdd}
C {devices/lab_pin.sym} 980 -70 0 0 {name=l2_17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -100 0 0 {name=C118 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l1_18 lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l2_18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -100 0 0 {name=C119 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l1_19 lab=vdd}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l2_19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=C120 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l1_20 lab=vdd}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l2_20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -100 0 0 {name=C121 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -130 0 0 {name=l1_21 lab=vdd}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l2_21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -100 0 0 {name=C122 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l1_22 lab=vdd}
C {devices/lab_pin.sym} 1180 -70 0 0 {name=l2_22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -100 0 0 {name=C123 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l1_23 lab=vdd}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l2_23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -100 0 0 {name=C124 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -130 0 0 {name=l1_24 lab=vdd}
C {devices/lab_pin.sym} 1260 -70 0 0 {name=l2_24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=C125 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l1_25 lab=vdd}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l2_25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -100 0 0 {name=C126 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -130 0 0 {name=l1_26 lab=vdd}
C {devices/lab_pin.sym} 1340 -70 0 0 {name=l2_26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -100 0 0 {name=C127 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=l1_27 lab=vdd}
C {devices/lab_pin.sym} 1380 -70 0 0 {name=l2_27 lab=vss}
T {28 plates, 51 pF of vdd decoupling: 1.5 ohm at 2.3 GHz with the leads, so the steered and dumped RF currents close their loop on chip and not through the supply lead. It must stay under 0.25 ohm series resistance, because a resistive supply vector pulls both ends of the phase span in. By hand: each plate is fed from one edge on 0.047 ohm/sq metal3 below and metal4 above, 0.016 ohm a side, 1 mohm for all 28; via3 at 1 um pitch, about 840 per plate at 3.4 ohm, 0.2 mohm for all; array straps of metal4 (vdd) and metal3 (vss), 128 um wide over the 224 um of a 7 x 4 array, fed from one end, 0.027 ohm each; metal4 and metal5 in parallel, 50 um wide and 100 um long, to the VGAs and their CS sources, 0.035 ohm each side. About 0.13 ohm in all} 320 -100 0 0 0.2 0.2 {}
