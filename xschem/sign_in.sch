v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sign select at the input: rfin is matched and amplified once, split into xp and xn of equal size and opposite sign, and each network branch takes xp or xn} -600 -900 0 0 0.35 0.35 {}
C {devices/ipin.sym} -600 -820 0 0 {name=p1 lab=rfin}
C {devices/opin.sym} -600 -790 0 0 {name=p2 lab=rf_i}
C {devices/opin.sym} -600 -760 0 0 {name=p3 lab=rf_q}
C {devices/ipin.sym} -600 -730 0 0 {name=p4 lab=sign_i}
C {devices/ipin.sym} -600 -700 0 0 {name=p5 lab=sign_q}
C {devices/ipin.sym} -600 -670 0 0 {name=p6 lab=vbg}
C {devices/iopin.sym} -600 -640 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -610 0 0 {name=p8 lab=vss}
T {input match and first stage} -300 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -500 0 0 {name=Cblk0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -530 0 0 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -300 -470 0 0 {name=l10 sig_type=std_logic lab=rfin}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -500 0 0 {name=Cblk1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -530 0 0 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -240 -470 0 0 {name=l12 sig_type=std_logic lab=rfin}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 -500 0 0 {name=Cblk2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l13 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l14 sig_type=std_logic lab=rfin}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -500 0 0 {name=Cblk3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -530 0 0 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -120 -470 0 0 {name=l16 sig_type=std_logic lab=rfin}
T {DC block, four 30 x 30 units (7.7 pF, -j9 ohm): small against the coil so the L match keeps its step-up} -300 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=Rsh W=5.73 L=1.42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l17 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l18 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 150 ohm to the decoupled bias: the match's real part. With the coil it lifts the gate about 5 dB over the matched 50 ohm level} 40 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -380 0 0 {name=Cg model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -410 0 0 {name=l20 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l21 sig_type=std_logic lab=vss}
T {0.47 pF, with M0's gate the shunt C of the match (S11 about -17 dB at tt)} 40 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -260 0 0 {name=Rvb W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l22 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l23 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l24 sig_type=std_logic lab=vss}
T {vbias follows vbg, so M0 and Mn run at the VGA's current density and track its mirror} 40 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -260 0 0 {name=Cvb0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -290 0 0 {name=l25 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -260 0 0 {name=Cvb1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -290 0 0 {name=l27 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -240 -230 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 -260 0 0 {name=Cvb2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -290 0 0 {name=l29 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -260 0 0 {name=Cvb3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -290 0 0 {name=l31 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -120 -230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=M0 W=96 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l33 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l34 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l35 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {input device, 1.3 mA at the vbg density. Degenerated so that 0.2 V peak at the gate (-8 dBm) stays linear} 740 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 -380 0 0 {name=Re0 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -410 0 0 {name=l37 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 -380 0 0 {name=Re1 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 -410 0 0 {name=l40 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 760 -350 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l42 sig_type=std_logic lab=vss}
T {two 126 ohm bars in parallel (63 ohm); they also hold M0's current against its threshold} 800 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 -640 0 0 {name=Ry W=5.73 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -670 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -610 0 0 {name=l44 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l45 sig_type=std_logic lab=vss}
T {about 400 ohm: y sits near 1.29 V at tt, which puts xp near 0.46 V} 740 -660 0 0 0.25 0.25 {}
T {splitter: one current through both loads, so xn = -xp} 1500 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -420 0 0 {name=M1 W=144 L=0.15 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l46 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l47 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1520 -390 0 0 {name=l48 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l49 sig_type=std_logic lab=xp}
T {body on its source (own p-well over deep n-well when drawn), so the source gain has no body effect} 1540 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -560 0 0 {name=Mp W=400 L=0.15 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -590 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -560 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l52 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1520 -560 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {3.3 mA current-source load, gate held at RF by Cbp. Its DC follows xn through Rbp and Rbp2, which sets xn near 1.18 V at tt for a +-0.25 V swing on both outputs} 1540 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -600 0 0 {name=Rbp W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -630 0 0 {name=l54 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1900 -570 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 -600 0 0 {name=Rbp2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 -630 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1960 -570 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -600 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -600 0 0 {name=Cbp0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -600 0 0 {name=Cbp1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -630 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2080 -570 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=Mn W=137 L=0.15 nf=54 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -290 0 0 {name=l64 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l67 sig_type=std_logic lab=vss}
T {sink mirrored from vbg (6 mA per 250 um), 3.3 mA} 1540 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -300 0 0 {name=Rbn W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l68 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -300 0 0 {name=Cbn0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -330 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1960 -270 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -300 0 0 {name=Cbn1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l73 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -300 0 0 {name=Cxp model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -330 0 0 {name=l75 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2080 -270 0 0 {name=l76 sig_type=std_logic lab=vss}
T {0.13 pF on xp matches Mp's drain capacitance on xn: without it xn is 1.3 dB weaker and 10 degrees off} 2120 -320 0 0 0.25 0.25 {}
T {switch matrix at 0 V DC, so every switch has the full vdd as gate drive} -300 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=Cp0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l77 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -300 30 0 0 {name=l78 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 120 0 0 {name=Cn0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 90 0 0 {name=l79 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -300 150 0 0 {name=l80 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 0 0 0 {name=Cp1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -30 0 0 {name=l81 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -240 30 0 0 {name=l82 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 120 0 0 {name=Cn1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 90 0 0 {name=l83 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -240 150 0 0 {name=l84 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 0 0 0 {name=Cp2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l85 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -180 30 0 0 {name=l86 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 120 0 0 {name=Cn2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 0 {name=l87 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -180 150 0 0 {name=l88 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 0 0 0 {name=Cp3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -30 0 0 {name=l89 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -120 30 0 0 {name=l90 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 120 0 0 {name=Cn3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 90 0 0 {name=l91 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -120 150 0 0 {name=l92 sig_type=std_logic lab=an}
T {7.7 pF per output, -j9 ohm against a branch pair near 90 ohm} 0 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 180 0 0 {name=Rap W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 150 0 0 {name=l93 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 0 210 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 180 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 180 0 0 {name=Ran W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 150 0 0 {name=l96 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 60 210 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 180 0 0 {name=l98 sig_type=std_logic lab=vss}
T {24 kohm DC returns} 100 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mpi W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l100 sig_type=std_logic lab=sign_i}
C {devices/lab_pin.sym} 520 30 0 0 {name=l101 sig_type=std_logic lab=signi_b}
C {devices/lab_pin.sym} 520 0 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=Mni W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 0 {name=l103 sig_type=std_logic lab=signi_b}
C {devices/lab_pin.sym} 480 120 0 0 {name=l104 sig_type=std_logic lab=sign_i}
C {devices/lab_pin.sym} 520 150 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 120 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mpq W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l108 sig_type=std_logic lab=sign_q}
C {devices/lab_pin.sym} 720 30 0 0 {name=l109 sig_type=std_logic lab=signq_b}
C {devices/lab_pin.sym} 720 0 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=Mnq W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 90 0 0 {name=l111 sig_type=std_logic lab=signq_b}
C {devices/lab_pin.sym} 680 120 0 0 {name=l112 sig_type=std_logic lab=sign_q}
C {devices/lab_pin.sym} 720 150 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 120 0 0 {name=l114 sig_type=std_logic lab=vss}
T {sign complements} 500 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Spi W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l115 sig_type=std_logic lab=rf_i}
C {devices/lab_pin.sym} 980 0 0 0 {name=l116 sig_type=std_logic lab=signi_b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l117 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l118 sig_type=std_logic lab=vss}
T {about 6 ohm on. In either sign state each output feeds one I load and one Q load, real or dummy, so xp and xn stay equally loaded} 1040 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 0 0 0 {name=Sni W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -30 0 0 {name=l119 sig_type=std_logic lab=rf_i}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l120 sig_type=std_logic lab=sign_i}
C {devices/lab_pin.sym} 1170 30 0 0 {name=l121 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1170 0 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Dpi W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l123 sig_type=std_logic lab=dummy_i}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l124 sig_type=std_logic lab=sign_i}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l125 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 0 0 0 {name=Dni W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -30 0 0 {name=l127 sig_type=std_logic lab=dummy_i}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l128 sig_type=std_logic lab=signi_b}
C {devices/lab_pin.sym} 1470 30 0 0 {name=l129 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1470 0 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=Spq W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l131 sig_type=std_logic lab=rf_q}
C {devices/lab_pin.sym} 980 160 0 0 {name=l132 sig_type=std_logic lab=signq_b}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l133 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 160 0 0 {name=Snq W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 130 0 0 {name=l135 sig_type=std_logic lab=rf_q}
C {devices/lab_pin.sym} 1130 160 0 0 {name=l136 sig_type=std_logic lab=sign_q}
C {devices/lab_pin.sym} 1170 190 0 0 {name=l137 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1170 160 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=Dpq W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l139 sig_type=std_logic lab=dummy_q}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l140 sig_type=std_logic lab=sign_q}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l141 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1320 160 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 160 0 0 {name=Dnq W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 130 0 0 {name=l143 sig_type=std_logic lab=dummy_q}
C {devices/lab_pin.sym} 1430 160 0 0 {name=l144 sig_type=std_logic lab=signq_b}
C {devices/lab_pin.sym} 1470 190 0 0 {name=l145 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1470 160 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 300 0 0 {name=Rdi W=5.73 L=1.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l147 sig_type=std_logic lab=dummy_i}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l148 sig_type=std_logic lab=dmid_i}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 420 0 0 {name=Cdi model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 390 0 0 {name=l150 sig_type=std_logic lab=dmid_i}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l151 sig_type=std_logic lab=vss}
T {I dummy: the RC branch's input at tt, 172 - j91 ohm (VGA loaded)} 1740 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=Cdq model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l152 sig_type=std_logic lab=dmid_q}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l153 sig_type=std_logic lab=dummy_q}
C {sky130_fd_pr/res_high_po.sym} 2000 420 0 0 {name=Rdq0 W=5.73 L=2.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 390 0 0 {name=l154 sig_type=std_logic lab=dmid_q}
C {devices/lab_pin.sym} 2000 450 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2060 420 0 0 {name=Rdq1 W=5.73 L=2.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 390 0 0 {name=l157 sig_type=std_logic lab=dmid_q}
C {devices/lab_pin.sym} 2060 450 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 420 0 0 {name=l159 sig_type=std_logic lab=vss}
T {Q dummy: the CR branch's input, 97 - j234 ohm} 2040 300 0 0 0.25 0.25 {}
T {wire estimates, equal on each matched pair (xp and xn, ap and an, branch and dummy)} -300 600 0 0 0.3 0.3 {}
C {devices/capa.sym} -300 700 0 0 {name=Cw0 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -300 670 0 0 {name=l160 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -300 730 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/capa.sym} -220 700 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -220 670 0 0 {name=l162 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -220 730 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/capa.sym} -140 700 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -140 670 0 0 {name=l164 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -140 730 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/capa.sym} -60 700 0 0 {name=Cw3 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -60 670 0 0 {name=l166 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -60 730 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/capa.sym} 20 700 0 0 {name=Cw4 m=1 value=40f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 20 670 0 0 {name=l168 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 730 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 700 0 0 {name=Cw5 m=1 value=40f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 100 670 0 0 {name=l170 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 100 730 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/capa.sym} 180 700 0 0 {name=Cw6 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 180 670 0 0 {name=l172 sig_type=std_logic lab=rf_i}
C {devices/lab_pin.sym} 180 730 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 700 0 0 {name=Cw7 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 260 670 0 0 {name=l174 sig_type=std_logic lab=rf_q}
C {devices/lab_pin.sym} 260 730 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 700 0 0 {name=Cw8 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 340 670 0 0 {name=l176 sig_type=std_logic lab=dummy_i}
C {devices/lab_pin.sym} 340 730 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/capa.sym} 420 700 0 0 {name=Cw9 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 420 670 0 0 {name=l178 sig_type=std_logic lab=dummy_q}
C {devices/lab_pin.sym} 420 730 0 0 {name=l179 sig_type=std_logic lab=vss}
