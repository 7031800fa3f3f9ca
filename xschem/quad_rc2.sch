v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC-CR network with the two branch inputs apart: the sign stage drives each from xp or xn. Equal R and C and equal loads keep outi and outq 90 degrees apart} -400 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=rfin_i}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=rfin_q}
C {devices/iopin.sym} -400 -190 0 0 {name=p3 lab=outi}
C {devices/iopin.sym} -400 -160 0 0 {name=p4 lab=outq}
C {devices/iopin.sym} -400 -130 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -140 -100 0 0 {name=R1 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 -130 0 0 {name=l6 sig_type=std_logic lab=rfin_i}
C {devices/lab_pin.sym} -140 -70 0 0 {name=l7 sig_type=std_logic lab=outi}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -140 100 0 0 {name=R5 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 70 0 0 {name=l9 sig_type=std_logic lab=outq}
C {devices/lab_pin.sym} -140 130 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -160 100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 -100 0 0 {name=R2 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l12 sig_type=std_logic lab=rfin_i}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l13 sig_type=std_logic lab=outi}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 100 0 0 {name=R6 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 70 0 0 {name=l15 sig_type=std_logic lab=outq}
C {devices/lab_pin.sym} -80 130 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -20 -100 0 0 {name=R3 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l18 sig_type=std_logic lab=rfin_i}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l19 sig_type=std_logic lab=outi}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -20 100 0 0 {name=R7 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 70 0 0 {name=l21 sig_type=std_logic lab=outq}
C {devices/lab_pin.sym} -20 130 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 100 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 -100 0 0 {name=R4 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l24 sig_type=std_logic lab=rfin_i}
C {devices/lab_pin.sym} 40 -70 0 0 {name=l25 sig_type=std_logic lab=outi}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 100 0 0 {name=R8 W=5.73 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 70 0 0 {name=l27 sig_type=std_logic lab=outq}
C {devices/lab_pin.sym} 40 130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l29 sig_type=std_logic lab=vss}
T {RC series R, four 680 ohm bars (170 ohm), as in quad_rc} -160 -170 0 0 0.25 0.25 {}
T {CR shunt R, the same four bars} -160 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l30 sig_type=std_logic lab=outi}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l31 sig_type=std_logic lab=vss}
T {RC shunt C, 0.45 pF} 240 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l32 sig_type=std_logic lab=outq}
C {devices/lab_pin.sym} 200 130 0 0 {name=l33 sig_type=std_logic lab=rfin_q}
T {CR series C, bottom plate on rfin_q, so neither output carries a plate} 240 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=R9 W=0.35 L=4.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l34 sig_type=std_logic lab=outi}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R10 W=0.35 L=4.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l37 sig_type=std_logic lab=outq}
C {devices/lab_pin.sym} 400 130 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l39 sig_type=std_logic lab=vss}
T {equal 5.5 kohm DC returns} 420 0 0 0 0.25 0.25 {}
T {No DC block and no match shunt here: the sign stage's coupling capacitors block DC, and the input match belongs to the sign stage} -380 230 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 -100 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l40 sig_type=std_logic lab=outi}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 -100 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l42 sig_type=std_logic lab=outq}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l43 sig_type=std_logic lab=vss}
T {wire estimates} 700 -110 0 0 0.25 0.25 {}
