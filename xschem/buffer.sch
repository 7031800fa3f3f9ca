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
T {follower, 150 x 2.5 um low-Vt. Low Vt and the low overdrive lift src, which the 0.15 um current source needs: with 60 standard fingers it kept only 4.7 mA at the largest summed current at ss_cold. Its body rides on the source, so its input stays small; 150 fingers in place of 100 raise gm from 74 to about 85 mS at ss_hot_lowrc, which buys 0.4 dB of gain and 0.15 dB of NF} 40 -120 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/diode.sym} 200 -200 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=2250 perim=210 spiceprefix=X}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l17 lab=src}
T {deep n-well to substrate, 75 x 30 um. The deep n-well and its n-well ring are tied to src with the p-well, so the p-well junction carries no signal and src sees only this junction, at a fifth of the p-well junction's capacitance per area (0.58 pF to vdd at tt with the well at vdd). That lifts the gain 0.16 dB and the damping margin at sum. The junction stays reverse biased because src never falls below 0.4 V} 220 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 1 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 330 0 0 0 {name=l18_0 lab=out}
C {devices/lab_pin.sym} 270 0 0 0 {name=l19_0 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 1 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 370 0 0 0 {name=l18_1 lab=out}
C {devices/lab_pin.sym} 310 0 0 0 {name=l19_1 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 1 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 410 0 0 0 {name=l18_2 lab=out}
C {devices/lab_pin.sym} 350 0 0 0 {name=l19_2 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 1 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 0 0 0 {name=l18_3 lab=out}
C {devices/lab_pin.sym} 390 0 0 0 {name=l19_3 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 1 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 490 0 0 0 {name=l18_4 lab=out}
C {devices/lab_pin.sym} 430 0 0 0 {name=l19_4 lab=src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 1 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 530 0 0 0 {name=l18_5 lab=out}
C {devices/lab_pin.sym} 470 0 0 0 {name=l19_5 lab=src}
T {DC block, six 30 x 30 um, 10.9 pF: -j6.3 ohm in series with the 50 ohm load, 0.07 dB. Bottom plates on src, where the follower's low output impedance drives their 0.55 pF to substrate: on the pad side they cost 0.27 dB more gain} 300 30 0 0 0.2 0.2 {}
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
T {own decoupling, six 30 x 30 um, 10.9 pF: the drain current and the 50 ohm return close on chip through vdd_buf and vss_buf. Series resistance by hand: each plate 0.047 ohm/sq metal3 below and metal4 above, fed from one edge, 0.016 ohm a side, so 0.005 ohm for six; via3 at 1 um pitch, about 840 per plate at 3.4 ohm, 0.7 mohm for six; metal4 plus metal5 straps, 40 um wide and 60 um long to the follower and the current source, 0.03 ohm a side. About 0.07 ohm in all} 300 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -100 0 0 {name=Cw1 value=30f m=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l22 lab=src}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l23 lab=vss}
C {devices/capa.sym} 660 -100 0 0 {name=Cw2 value=30f m=1}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l24 lab=out}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l25 lab=vss}
C {devices/capa.sym} 720 -100 0 0 {name=Cw3 value=10f m=1}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l26 lab=gate}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l27 lab=vss}
C {devices/capa.sym} 780 -100 0 0 {name=Cp1 value="'0.01 * 6 * sw_cap_mim_ca * pow(30 + sw_cap_mim_dw * 1e6, 2)'" m=1}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l28 lab=src}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l29 lab=vss}
T {wire estimates until drawn: source strap, output route to the pad, current-source gate route, and the DC block's bottom plates to substrate at src (about 1% of the six MIMs)} 600 -30 0 0 0.2 0.2 {}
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
C {devices/capa.sym} 840 -100 0 0 {name=Cw4 value=5f m=1}
C {devices/lab_pin.sym} 840 -130 0 0 {name=l32 lab=snub}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l33 lab=vss}
