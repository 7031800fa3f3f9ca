# ramvsum bias: reference diodes, mirrors, filter resistors and MIM decoupling, drawn from the kit's generators

source layout/draw.tcl

proc bias_place {cell instance x y {orient 0}} {
    load bias
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $instance
}

proc bias_label {name layer x1 y1 x2 y2} {
    lay_paint $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# via1 from a diffusion column to the m2 band between y1 and y2. The m1 grows along the column only,
# because grown sideways it would break m1 spacing to the next column.
proc bias_column_via {x y1 y2} {
    lay_paint m1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    lay_paint via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
}

# an m2 band from x1 to x2 with a via1 on each listed column
proc bias_band {columns x1 y1 x2 y2} {
    lay_paint m2 $x1 $y1 $x2 $y2
    foreach x $columns {
        bias_column_via $x $y1 $y2
    }
}

# a diode's drain column joined up to its gate strap, filling the gap between the gate pads
proc bias_diode_column {x y1 y2} {
    lay_paint m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# A 2 x 2 MIM array centred at (x, y), bar on the side that orient turns the array's top edge to (0 up,
# 180 down). The generator runs its bottom-plate strips up to the array's edge, so the bar stands 0.4 um
# off that edge on stubs from the top plates. The bottom plates are joined by an m3 sheet.
proc bias_mim {cell instance x y orient} {
    bias_place $cell $instance $x $y $orient
    set sign [expr {$orient == 0 ? 1 : -1}]
    lay_paint m3 [expr {$x - 24.66}] [expr {$y - 23.4}] [expr {$x + 24.66}] [expr {$y + 23.4}]
    foreach column {-13.46 12.0} {
        set cx [expr {$x + $sign * $column}]
        set ya [expr {$y + $sign * 23.5}]
        set yb [expr {$y + $sign * 24.9}]
        lay_paint m4 [expr {$cx - 0.26}] [expr {min($ya, $yb)}] [expr {$cx + 0.26}] [expr {max($ya, $yb)}]
    }
    set ya [expr {$y + $sign * 24.4}]
    set yb [expr {$y + $sign * 26.4}]
    lay_paint m4 [expr {$x - 24.4}] [expr {min($ya, $yb)}] [expr {$x + 24.4}] [expr {max($ya, $yb)}]
}

proc bias_bias {} {
    set root [pwd]
    file mkdir build/mag/bias build/gds
    cd build/mag/bias
    file delete -force bias.mag
    drc off

    # device cells
    set fet_ref [lay_device sky130_fd_pr__nfet_01v8 [dict create w 2.5 l 0.15 nf 1 guard 1 viagb 100]]
    set fet_vga [lay_device sky130_fd_pr__nfet_01v8 [dict create w 2.5 l 0.15 nf 2 guard 1 viagb 100]]
    set fet_dac [lay_device sky130_fd_pr__nfet_01v8 [dict create w 1.5 l 1.5 nf 4 guard 1 viagb 100]]
    set pfet_ref [lay_device sky130_fd_pr__pfet_01v8 [dict create w 8 l 0.5 nf 13 guard 1 viagt 100]]
    set pfet_dac [lay_device sky130_fd_pr__pfet_01v8 [dict create w 4 l 1 nf 4 guard 1 viagt 100]]
    set res_filter [lay_device sky130_fd_pr__res_high_po_0p69 [dict create l 20 viagb 100]]
    set res_ref [lay_device sky130_fd_pr__res_high_po_1p41 [dict create l 13 viagb 100]]
    set res_vga [lay_device sky130_fd_pr__res_high_po_1p41 [dict create l 9.75 viagb 100]]
    set mim [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 22.4 l 22.4 nx 2 ny 2]]
    load bias

    # nfet row on y = 0: M14, then M1 and M11 side by side in one orientation, then M7 M6 M6 M7
    bias_place $fet_vga XM14 0 0
    bias_place $fet_ref XM1 4.0 0
    bias_place $fet_ref XM11 7.0 0
    bias_place $fet_dac XM6 17.0 0

    # pfet row on y = 10: M13 M12 interleaved, then M9 M8 M8 M10 in one n-well
    bias_place $pfet_ref XM12 6.0 10.0
    bias_place $pfet_dac XM8 17.0 10.0

    # resistors, drain ends level with the nfet drain bands
    bias_place $res_vga XR5 -4.0 6.8
    bias_place $res_ref XR2 -8.5 8.4
    bias_place $res_filter XR1 -12.0 18.5
    bias_place $res_filter XR3 -15.5 5.6

    # decoupling: C1 bar up, C2 bar down
    bias_mim $mim XC1 52.5 5.0 0
    bias_mim $mim XC2 104.22 5.0 180
    load bias

    # vss: one m2 band over the sources of M14, M1 and M11, into the M6/M7 source band
    bias_band {-0.48 0.48 3.78 6.78} -0.73 -1.25 15.5 -0.6
    bias_band {15.21 18.79} 14.96 -0.62 19.04 -0.1
    lay_paint m2 9.0 -3.6 9.6 -0.6
    lay_paint via1 9.17 -3.33 9.43 -3.07

    # vss bus under the nfet row, with the guards, the resistor guards and both MIM arrays on it
    bias_label vss m1 -17.0 -3.6 26.0 -2.8
    foreach x {0.0 4.0 7.0} {
        lay_paint m1 [expr {$x - 0.6}] -2.9 [expr {$x + 0.6}] -2.0
    }
    lay_paint m1 16.4 -2.9 17.6 -1.5
    lay_paint m1 -4.5 -2.9 -3.5 -0.7
    lay_paint m1 -9.0 -2.9 -8.0 -0.7
    lay_paint m1 -12.6 -2.9 -11.4 5.9
    # R3's guard lies below the bus: tie it beside the vbuf pad
    lay_paint m1 -16.385 -7.0 -16.1 -2.9
    lay_via {via1 via2} 24.6 -3.5 25.6 -2.9
    lay_paint m3 24.5 -3.6 28.2 -2.8
    lay_paint m3 77.0 0.0 79.6 10.0

    # vdrain: M14's drain to R5
    bias_band {0.0} -4.3 0.6 0.3 1.25
    lay_paint via1 -4.13 0.75 -3.87 1.05

    # M14's gate: top and bottom contacts joined round its left side, up to vref
    lay_paint m1 -1.03 1.41 0.385 1.64
    lay_paint m1 -1.03 -1.64 -0.075 -1.41
    lay_paint m1 -1.03 -1.64 -0.77 2.6
    lay_via via1 -1.03 2.2 -0.77 2.46
    lay_paint m2 -1.13 2.1 -0.67 8.0

    # bdrain: M1's drain on m3 to R2's lower end
    bias_band {4.22} 3.92 0.6 4.52 1.25
    lay_via via2 4.02 0.72 4.42 1.12
    lay_paint m3 -8.8 0.62 4.52 1.22
    lay_via {via1 via2} -8.7 0.72 -8.3 1.12

    # ibias: M1 and M11 gates on one strap, up on m3 to R2 and R3
    lay_paint m1 3.855 1.41 7.145 1.64
    lay_via {via1 via2} 5.3 1.33 5.7 1.73
    # the unused lower gate contacts are too small alone for met1.6
    foreach x {4.0 7.0} {
        lay_paint m1 [expr {$x - 0.2}] -1.64 [expr {$x + 0.2}] -1.41
    }
    lay_paint m3 5.3 1.4 5.7 17.0
    lay_paint m3 -18.0 16.4 5.7 17.0
    lay_via {via1 via2} -8.7 16.2 -8.3 16.6
    lay_via {via1 via2} -15.7 16.4 -15.3 16.8
    bias_label ibias m3 -18.0 16.4 -17.4 17.0

    # pref: M11's drain on m3 up to the M12/M13 pref band
    bias_band {7.22} 6.92 0.6 7.52 1.25
    lay_via via2 7.02 0.72 7.42 1.12
    lay_paint m3 7.02 0.72 7.42 10.2
    lay_via via2 7.02 9.8 7.42 10.2

    # M12/M13: columns 0.79 um apart from x = 0.865; even ones vdd, 3 7 11 pref (M12), 1 5 9 13 vref (M13)
    set columns {}
    for {set k 0} {$k <= 13} {incr k} {
        lappend columns [expr {0.865 + 0.79 * $k}]
    }
    set vdd_columns {}
    set vref_columns {}
    set pref_columns {}
    foreach k {0 2 4 6 8 10 12} {lappend vdd_columns [lindex $columns $k]}
    foreach k {1 5 9 13} {lappend vref_columns [lindex $columns $k]}
    foreach k {3 7 11} {lappend pref_columns [lindex $columns $k]}
    bias_band $vdd_columns 0.615 12.0 12.8 13.0
    bias_band $pref_columns 2.985 9.5 9.805 10.5
    bias_band $vref_columns -12.3 7.0 11.385 8.0
    lay_paint m1 1.03 14.205 10.97 14.435
    foreach x $pref_columns {
        bias_diode_column $x 13.9 14.435
    }

    # vref: on to R5's upper end and R1's lower end
    lay_paint m2 -4.3 7.0 -3.7 12.9
    lay_paint via1 -4.13 12.5 -3.87 12.8
    lay_paint via1 -12.13 7.35 -11.87 7.65

    # M6/M7: columns 1.79 um apart from x = 13.42; 0 and 4 pdac (M7), 2 idac (M6), 1 and 3 vss
    bias_band {13.42 20.58} 13.17 0.1 20.83 0.62
    lay_paint m1 13.585 0.91 22.6 1.14
    bias_diode_column 17.0 0.65 1.0
    lay_via via1 22.2 0.9 22.46 1.16
    bias_label idac m2 22.1 0.8 23.5 1.26

    # M9/M8/M10: columns 1.29 um apart from x = 14.42; 0 iunit_i, 1 and 3 vdd, 2 pdac, 4 iunit_q
    bias_band {14.42} 13.1 8.5 14.67 9.4
    bias_band {19.58} 19.33 8.5 21.8 9.4
    bias_band {15.71 18.29} 15.3 10.6 18.54 11.5
    bias_band {17.0} 16.7 9.7 17.3 10.3
    lay_paint m1 14.585 12.205 19.415 12.435
    bias_diode_column 17.0 11.9 12.3

    # pdac: M7's drains on m3 up to M8
    lay_via via2 16.8 0.16 17.2 0.56
    lay_paint m3 16.8 0.3 17.2 10.0
    lay_via via2 16.8 9.8 17.2 10.2

    # unit currents up to the top edge
    lay_paint m2 13.1 8.5 13.5 17.5
    lay_paint m2 21.4 8.5 21.8 17.5
    bias_label iunit_i m2 13.1 17.0 13.5 17.5
    bias_label iunit_q m2 21.4 17.0 21.8 17.5

    # vdd bus over the pfet row, with both n-well guards and both source bands on it
    bias_label vdd m1 0.3 16.0 21.0 16.8
    lay_paint m1 5.5 14.9 6.5 16.1
    lay_paint m1 16.5 12.9 17.5 16.1
    lay_paint m2 12.3 12.0 12.8 16.8
    lay_paint via1 12.42 16.27 12.68 16.53
    lay_paint m2 15.3 10.6 15.7 16.8
    lay_paint via1 15.37 16.27 15.63 16.53

    # vbg: R1's upper end up to m4 and across to C1's bar
    lay_via {via1 via2 via3} -12.2 29.3 -11.8 29.7
    lay_paint m4 -12.3 29.4 28.5 30.4
    lay_paint m2 -18.0 29.2 -11.7 29.8
    bias_label vbg m2 -18.0 29.2 -17.4 29.8

    # vbuf: R3's lower end down on m4, under C1, to C2's bar
    lay_via {via1 via2 via3} -15.7 -5.6 -15.3 -5.2
    lay_paint m4 -15.8 -21.4 -15.2 -5.1
    lay_paint m4 -15.8 -21.4 80.5 -20.4
    lay_paint m2 -18.0 -5.7 -15.2 -5.1
    bias_label vbuf m2 -18.0 -5.7 -17.4 -5.1

    save bias
    gds write $root/build/gds/bias.gds
    cd $root
}

bias_bias
quit -noprompt
