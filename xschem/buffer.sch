v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower into 50 ohm: its body and its deep n-well are both tied to its source} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=sum}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -190 0 0 {name=p3 lab=vbuf}
C {devices/iopin.sym} -400 -160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -130 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=375 L=0.15 nf=150 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=sum}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=src}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=src}
T {follower, 150 x 2.5 um low-Vt, in its own p-well over a deep n-well (79 x 10 um), both tied to src with its body; the well leaves only capacitance from src to vss, which the extraction carries. Low Vt and the low overdrive lift src, which the 0.15 um current source needs: with 60 standard fingers it kept only 4.7 mA at the largest summed current at ss_cold. Its body rides on the source, so its input stays small; 150 fingers in place of 100 raise gm from 74 to about 85 mS at ss_hot_lowrc, which buys 0.4 dB of gain and 0.15 dB of NF} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=200 L=0.15 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=gate}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 lab=src}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {current source, 80 x 2.5 um: 80 times the 2.5/0.15 vbuf diode, 8 mA, over 3x the 2.2 mA peak load current at input P1dB} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 200 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 170 0 0 {name=l9 lab=vbuf}
C {devices/lab_pin.sym} -100 230 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} -120 200 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 170 0 0 {name=l12 lab=gate}
C {devices/lab_pin.sym} -40 230 0 0 {name=l13 lab=vss}
T {11 kohm and 1.8 pF, 8 MHz: the gate is held to this cell's own vss, so the output return on the vss_buf lead does not modulate the 8 mA. vbuf itself is decoupled to the core vss} -140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 1 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 330 0 0 0 {name=l18_0 lab=block}
C {devices/lab_pin.sym} 270 0 0 0 {name=l19_0 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 1 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 370 0 0 0 {name=l18_1 lab=block}
C {devices/lab_pin.sym} 310 0 0 0 {name=l19_1 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 1 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 410 0 0 0 {name=l18_2 lab=block}
C {devices/lab_pin.sym} 350 0 0 0 {name=l19_2 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 1 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 0 0 0 {name=l18_3 lab=block}
C {devices/lab_pin.sym} 390 0 0 0 {name=l19_3 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 1 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 490 0 0 0 {name=l18_4 lab=block}
C {devices/lab_pin.sym} 430 0 0 0 {name=l19_4 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 1 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 530 0 0 0 {name=l18_5 lab=block}
C {devices/lab_pin.sym} 470 0 0 0 {name=l19_5 lab=src}
T {DC block, nine 30 x 30 um, 16.4 pF: -j4.2 ohm in series with the output. Six (10.9 pF) left -j7.5 ohm at 2.2 GHz at ff_cold, which set the worst S22 there; nine take about 0.2 dB off it at no NF cost. Bottom plates on src, where the follower's low output impedance drives their capacitance to substrate, which on the pad side would cost gain} 300 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 0 {name=l20_0 lab=vdd}
C {devices/lab_pin.sym} 300 180 0 0 {name=l21_0 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 150 0 0 {name=C31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 120 0 0 {name=l20_1 lab=vdd}
C {devices/lab_pin.sym} 340 180 0 0 {name=l21_1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 150 0 0 {name=C32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 120 0 0 {name=l20_2 lab=vdd}
C {devices/lab_pin.sym} 380 180 0 0 {name=l21_2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 150 0 0 {name=C33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l20_3 lab=vdd}
C {devices/lab_pin.sym} 420 180 0 0 {name=l21_3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 150 0 0 {name=C34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 120 0 0 {name=l20_4 lab=vdd}
C {devices/lab_pin.sym} 460 180 0 0 {name=l21_4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 150 0 0 {name=C35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 0 {name=l20_5 lab=vdd}
C {devices/lab_pin.sym} 500 180 0 0 {name=l21_5 lab=vss}
T {own decoupling, six 30 x 30 um, 10.9 pF, drawn as one 3 x 2 array over M1 and M2: the drain current and the 50 ohm return close on chip through vdd_buf and vss_buf. Series resistance by hand, at 0.047 ohm/sq for metal3 and metal4 and 3.4 ohm a via3 cut: M1 drain band up a row of about 180 via3 onto a metal4 plate 72 um wide, 0.025 ohm; the 5.6 um metal4 bar on to the third column over M2, 0.18 ohm for a third of the capacitance, 0.02 ohm in the bank; top plates fed by 20 um stubs, two plates a column, 0.01 ohm; the bottom-plate metal3 sheet across to M2, 0.014 ohm. About 0.07 ohm in all, so no metal5 is needed} 300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -100 0 0 {name=R10 W=5.73 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -130 0 0 {name=ls0 lab=sum}
C {devices/lab_pin.sym} -300 -70 0 0 {name=lg0 lab=snub}
C {devices/lab_pin.sym} -320 -100 0 0 {name=lb0 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -240 -100 0 0 {name=R11 W=5.73 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 -130 0 0 {name=ls1 lab=sum}
C {devices/lab_pin.sym} -240 -70 0 0 {name=lg1 lab=snub}
C {devices/lab_pin.sym} -260 -100 0 0 {name=lb1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -180 -100 0 0 {name=R12 W=5.73 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -130 0 0 {name=ls2 lab=sum}
C {devices/lab_pin.sym} -180 -70 0 0 {name=lg2 lab=snub}
C {devices/lab_pin.sym} -200 -100 0 0 {name=lb2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -120 -100 0 0 {name=R13 W=5.73 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -130 0 0 {name=ls3 lab=sum}
C {devices/lab_pin.sym} -120 -70 0 0 {name=lg3 lab=snub}
C {devices/lab_pin.sym} -140 -100 0 0 {name=lb3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 0 0 0 {name=C3 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -210 -30 0 0 {name=l30 lab=snub}
C {devices/lab_pin.sym} -210 30 0 0 {name=l31 lab=vss}
T {damping at sum in place of a gate stopper: four 160 ohm bars, 40 ohm, and 0.35 pF to vss (bottom plate on vss). Without damping the follower, loaded by its source capacitance and fed through the package leads, oscillated near 11 GHz in transient. A 50 ohm stopper in series with the gate held it but was the largest noise term after sum (16% at ss_hot_lowrc). The RC shunt adds little noise at 2.3 GHz, where the capacitor is 200 ohm. With the drawn core at sum, 0.25 pF left -0.01 ohm at sum near 6.4 GHz at tt (stability bench); 0.35 pF keeps it above 1.9 ohm at five corners, for 0.2 dB of NF at ss_hot} -320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 320 0 0 {name=R20 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 290 0 0 {name=lbt0 lab=block}
C {devices/lab_pin.sym} 300 350 0 0 {name=lbo0 lab=out}
C {devices/lab_pin.sym} 280 320 0 0 {name=lbb0 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 320 0 0 {name=R21 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 290 0 0 {name=lbt1 lab=block}
C {devices/lab_pin.sym} 360 350 0 0 {name=lbo1 lab=out}
C {devices/lab_pin.sym} 340 320 0 0 {name=lbb1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 320 0 0 {name=R22 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 290 0 0 {name=lbt2 lab=block}
C {devices/lab_pin.sym} 420 350 0 0 {name=lbo2 lab=out}
C {devices/lab_pin.sym} 400 320 0 0 {name=lbb2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 320 0 0 {name=R23 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 290 0 0 {name=lbt3 lab=block}
C {devices/lab_pin.sym} 480 350 0 0 {name=lbo3 lab=out}
C {devices/lab_pin.sym} 460 320 0 0 {name=lbb3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 320 0 0 {name=R24 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 290 0 0 {name=lbt4 lab=block}
C {devices/lab_pin.sym} 540 350 0 0 {name=lbo4 lab=out}
C {devices/lab_pin.sym} 520 320 0 0 {name=lbb4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 320 0 0 {name=R25 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 290 0 0 {name=lbt5 lab=block}
C {devices/lab_pin.sym} 600 350 0 0 {name=lbo5 lab=out}
C {devices/lab_pin.sym} 580 320 0 0 {name=lbb5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 320 0 0 {name=R26 W=5.73 L=1.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 290 0 0 {name=lbt6 lab=block}
C {devices/lab_pin.sym} 660 350 0 0 {name=lbo6 lab=out}
C {devices/lab_pin.sym} 640 320 0 0 {name=lbb6 lab=vss}
T {back-termination, seven 172 ohm bars, 24.6 ohm at tt: with the follower's 1/gm of 7 to 12 ohm the output lands near 31 ohm, S22 at most -10.6 dB (ff_cold, where the follower is strongest and the bars lowest) and -18 dB at ss_hot, with every cell extracted. It costs 2.7 to 3.3 dB of gain, 0.48 dB of NF at ss_hot and no current. 23 ohm missed S22 at ff_cold (-9.6 dB), 26.7 ohm took 0.50 dB of NF at ss_hot, and a follower small enough to match by its own 1/gm (30 fingers at 2.4 mA) saved 5.6 mA but cost 1.0 dB of NF at ss_hot} 300 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 1 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 570 0 0 0 {name=l18_6 lab=block}
C {devices/lab_pin.sym} 510 0 0 0 {name=l19_6 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 0 1 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 610 0 0 0 {name=l18_7 lab=block}
C {devices/lab_pin.sym} 550 0 0 0 {name=l19_7 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 0 1 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 0 0 0 {name=l18_8 lab=block}
C {devices/lab_pin.sym} 590 0 0 0 {name=l19_8 lab=src}
