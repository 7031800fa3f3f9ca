v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoupling of the dump pad, beside the VGAs' dump returns} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdump}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=lt1 lab=vdump}
C {devices/lab_pin.sym} 0 -70 0 0 {name=lb1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -130 0 0 {name=lt2 lab=vdump}
C {devices/lab_pin.sym} 40 -70 0 0 {name=lb2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -100 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -130 0 0 {name=lt3 lab=vdump}
C {devices/lab_pin.sym} 80 -70 0 0 {name=lb3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -100 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=lt4 lab=vdump}
C {devices/lab_pin.sym} 120 -70 0 0 {name=lb4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -100 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -130 0 0 {name=lt5 lab=vdump}
C {devices/lab_pin.sym} 160 -70 0 0 {name=lb5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=lt6 lab=vdump}
C {devices/lab_pin.sym} 200 -70 0 0 {name=lb6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -100 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -130 0 0 {name=lt7 lab=vdump}
C {devices/lab_pin.sym} 240 -70 0 0 {name=lb7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -100 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -130 0 0 {name=lt8 lab=vdump}
C {devices/lab_pin.sym} 280 -70 0 0 {name=lb8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -100 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=lt9 lab=vdump}
C {devices/lab_pin.sym} 320 -70 0 0 {name=lb9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -100 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -130 0 0 {name=lt10 lab=vdump}
C {devices/lab_pin.sym} 360 -70 0 0 {name=lb10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=lt11 lab=vdump}
C {devices/lab_pin.sym} 400 -70 0 0 {name=lb11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -100 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -130 0 0 {name=lt12 lab=vdump}
C {devices/lab_pin.sym} 440 -70 0 0 {name=lb12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -100 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -130 0 0 {name=lt13 lab=vdump}
C {devices/lab_pin.sym} 480 -70 0 0 {name=lb13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -100 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=lt14 lab=vdump}
C {devices/lab_pin.sym} 520 -70 0 0 {name=lb14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -100 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -130 0 0 {name=lt15 lab=vdump}
C {devices/lab_pin.sym} 560 -70 0 0 {name=lb15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 0 {name=lt16 lab=vdump}
C {devices/lab_pin.sym} 600 -70 0 0 {name=lb16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -100 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 0 {name=lt17 lab=vdump}
C {devices/lab_pin.sym} 640 -70 0 0 {name=lb17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -100 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -130 0 0 {name=lt18 lab=vdump}
C {devices/lab_pin.sym} 680 -70 0 0 {name=lb18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -100 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=lt19 lab=vdump}
C {devices/lab_pin.sym} 720 -70 0 0 {name=lb19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -100 0 0 {name=C20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -130 0 0 {name=lt20 lab=vdump}
C {devices/lab_pin.sym} 760 -70 0 0 {name=lb20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=lt21 lab=vdump}
C {devices/lab_pin.sym} 800 -70 0 0 {name=lb21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -100 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -130 0 0 {name=lt22 lab=vdump}
C {devices/lab_pin.sym} 840 -70 0 0 {name=lb22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -100 0 0 {name=C23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -130 0 0 {name=lt23 lab=vdump}
C {devices/lab_pin.sym} 880 -70 0 0 {name=lb23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -100 0 0 {name=C24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=lt24 lab=vdump}
C {devices/lab_pin.sym} 920 -70 0 0 {name=lb24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -100 0 0 {name=C25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -130 0 0 {name=lt25 lab=vdump}
C {devices/lab_pin.sym} 960 -70 0 0 {name=lb25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=C26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=lt26 lab=vdump}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=lb26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -100 0 0 {name=C27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=lt27 lab=vdump}
C {devices/lab_pin.sym} 1040 -70 0 0 {name=lb27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -100 0 0 {name=C28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=lt28 lab=vdump}
C {devices/lab_pin.sym} 1080 -70 0 0 {name=lb28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -100 0 0 {name=C29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=lt29 lab=vdump}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=lb29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -100 0 0 {name=C30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -130 0 0 {name=lt30 lab=vdump}
C {devices/lab_pin.sym} 1160 -70 0 0 {name=lb30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=lt31 lab=vdump}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=lb31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -100 0 0 {name=C32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -130 0 0 {name=lt32 lab=vdump}
C {devices/lab_pin.sym} 1240 -70 0 0 {name=lb32 lab=vss}
T {32 plates, 58 pF: the dumped RF current of both VGAs closes its loop on the die. With 29 pF about a fifth of it still returned through the vss down-bond and set the word-0 isolation near 36 dB; 58 pF gives about 45 dB at tt and ff_cold. Straps as in sum_load, about 0.1 ohm in series} 0 -30 0 0 0.2 0.2 {}
