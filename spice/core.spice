* ramvsum core: quadrature network, both VGAs and the summing load (the drawn block)
.subckt core rfin sum vbg sp_i sn_i sp_q sn_q vdd vss
xquad rfin outi outq vss quad_rc
* both VGAs dump into vdd, next to the decoupling in sum_load
xvga_i outi vbg sum vdd sp_i sn_i vss vga
xvga_q outq vbg sum vdd sp_q sn_q vss vga
xload vdd sum vss sum_load
.ends core
