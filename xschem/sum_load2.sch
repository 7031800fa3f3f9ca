v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second summing load: sum_load's six bars without its decoupling, which sum_load already gives vdd} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -320 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -290 0 0 {name=p2 lab=sum}
C {devices/iopin.sym} -600 -260 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=sum}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {six 5.73 x 4.75 um bars, the same value and parasitics as sum_load, so Hn sees the load Hp sees} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=sum}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=sum}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=sum}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=sum}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R6 W=5.73 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 lab=sum}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
