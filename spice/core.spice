* ramvsum core: quadrature network, both VGAs and the summing load (the drawn block)
.subckt core rfin sum vbg sp_i sn_i sp_q sn_q vdd vdump vss vss_in
* the input current returns through the network's own ground pad: through vss it bounced the die under sum
xquad rfin outi outq vss_in quad_rc
* both VGAs dump into a pad of their own, decoupled beside them, so vdd carries only the steered current
xvga_i outi vbg sum vdump sp_i sn_i vss vga
xvga_q outq vbg sum vdump sp_q sn_q vss vga
xload vdd sum vss sum_load
xdecap vdump vss dump_decap
.ends core
