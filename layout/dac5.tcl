# ramvsum dac5: unit current sources, steering switches, bit inverters, loads and gate MIMs

source layout/draw.tcl

# ---- geometry read back from the generated device cells

# every rectangle of one layer in a saved cell, in um
proc dac_rects {cell layer} {
    set file [open $cell.mag]
    set rects {}
    set current ""
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {$current eq $layer && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value / 200.0}}]
        }
    }
    close $file
    return [lsort -real -index 0 $rects]
}

# centre of each rectangle, sorted left to right
proc dac_centres {cell layer} {
    set centres {}
    foreach rect [dac_rects $cell $layer] {
        lassign $rect x1 y1 x2 y2
        lappend centres [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $centres
}

# ---- wires and vias, centred on a point

proc dac_hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    lay_paint $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc dac_vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    lay_paint $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Each metal grows along y only: at the 0.48 um column pitch a pad grown sideways breaks m2 spacing.
proc dac_via1 {x y} {
    lay_paint m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    lay_paint m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    lay_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc dac_via2 {x y} {
    lay_paint m2 [expr {$x - 0.18}] [expr {$y - 0.23}] [expr {$x + 0.18}] [expr {$y + 0.23}]
    lay_paint m3 [expr {$x - 0.21}] [expr {$y - 0.25}] [expr {$x + 0.21}] [expr {$y + 0.25}]
    lay_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc dac_via3 {x y} {
    lay_paint m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lay_paint m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lay_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc dac_place {cell instance x y} {
    load dac5
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

proc dac_label {name layer x1 y1 x2 y2} {
    lay_paint $layer $x1 $y1 $x2 $y2
    lay_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---- one bit: steering pair over its tail track, two inverters above

# Each pair is one nf = 2 device: left column the sp (or b_n) side, middle the shared node, right column
# the sn (or b_t) side. At L = 0.15 the left finger's gate contact is at the bottom and the right one's at
# the top, which sets where each gate strap leaves.
proc dac_bit {bit x cells rows} {
    lassign $cells switch nfet pfet
    lassign $rows y_switch y_track y_n y_p y_sp y_sn y_vss y_vdd y_link y_turn y_top
    set left [expr {$x - 0.48}]
    set right [expr {$x + 0.48}]

    dac_place $switch XMS$bit $x $y_switch
    dac_place $nfet XMN$bit $x $y_n
    dac_place $pfet XMP$bit $x $y_p
    load dac5

    # switch: drains up to the sp and sn buses, tail down to its track
    set y_col [expr {$y_switch + [lindex [dac_centres $switch ndiffc] 0 1]}]
    dac_via1 $left $y_col
    dac_via1 $x $y_col
    dac_via1 $right $y_col
    dac_vwire m2 $left $y_col $y_sp 0.26
    dac_via2 $left $y_sp
    dac_vwire m2 $right $y_col $y_sn 0.26
    dac_via2 $right $y_sn
    dac_vwire m2 $x $y_col $y_track 0.26
    dac_via2 $x $y_track

    # switch gates: b_n from the bottom contact out to the left, b_t from the top contact out to the right
    lassign [dac_centres $switch polycont] gate_bottom gate_top
    set y_gn [expr {$y_switch + [lindex $gate_bottom 1]}]
    set y_gt [expr {$y_switch + [lindex $gate_top 1]}]
    dac_hwire m1 [expr {$x + [lindex $gate_bottom 0]}] [expr {$x - 1.6}] $y_gn 0.23
    dac_via1 [expr {$x - 1.6}] $y_gn
    dac_vwire m2 [expr {$x - 1.6}] $y_gn $y_n 0.26
    dac_hwire m2 [expr {$x - 1.6}] $left $y_n 0.26
    dac_hwire m1 [expr {$x + [lindex $gate_top 0]}] [expr {$x + 1.6}] $y_gt 0.23
    dac_via1 [expr {$x + 1.6}] $y_gt
    dac_vwire m2 [expr {$x + 1.6}] $y_gt $y_n 0.26
    dac_hwire m2 [expr {$x + 1.6}] $right $y_n 0.26

    # inverter columns: outputs joined in m2, nfet source down to vss, pfet source up to vdd
    set y_ncol [expr {$y_n + [lindex [dac_centres $nfet ndiffc] 0 1]}]
    set y_pcol [expr {$y_p + [lindex [dac_centres $pfet pdiffc] 0 1]}]
    foreach column [list $left $x $right] {
        dac_via1 $column $y_ncol
        dac_via1 $column $y_pcol
    }
    dac_vwire m2 $left $y_ncol $y_pcol 0.26
    dac_vwire m2 $right $y_ncol $y_pcol 0.26
    dac_vwire m2 $x $y_ncol $y_vss 0.26
    dac_via2 $x $y_vss
    dac_vwire m2 $x $y_pcol $y_vdd 0.26
    dac_via2 $x $y_vdd

    # guard taps: the nfet's bottom row to vss, the pfet's top row (its n-well) to vdd
    set y_ntap [expr {$y_n + [lindex [lsort -real -index 1 [dac_centres $nfet psubdiffcont]] 0 1]}]
    set y_ptap [expr {$y_p + [lindex [lsort -real -index 1 [dac_centres $pfet nsubdiffcont]] end 1]}]
    dac_via1 $x $y_ntap
    dac_via1 $x $y_ptap

    # first inverter's input b from the bottom contacts, out to the left, then up in m2 to the top edge
    lassign [dac_centres $nfet polycont] n_bottom n_top
    lassign [dac_centres $pfet polycont] p_bottom p_top
    set y_nb [expr {$y_n + [lindex $n_bottom 1]}]
    set y_pb [expr {$y_p + [lindex $p_bottom 1]}]
    set x_pin [expr {$x - 2.5}]
    dac_hwire m1 [expr {$x + [lindex $n_bottom 0]}] $x_pin $y_nb 0.23
    dac_hwire m1 [expr {$x + [lindex $p_bottom 0]}] $x_pin $y_pb 0.23
    dac_vwire m1 $x_pin $y_nb $y_turn 0.3
    dac_via1 $x_pin $y_turn
    dac_vwire m2 $x_pin $y_turn $y_top 0.3
    dac_label b$bit m2 [expr {$x_pin - 0.15}] [expr {$y_top - 0.6}] [expr {$x_pin + 0.15}] $y_top

    # second inverter's input from the top contacts, out to the right, then back to b_n over m3
    set y_nt [expr {$y_n + [lindex $n_top 1]}]
    set y_pt [expr {$y_p + [lindex $p_top 1]}]
    dac_hwire m1 [expr {$x + [lindex $n_top 0]}] [expr {$x + 2.5}] $y_nt 0.23
    dac_hwire m1 [expr {$x + [lindex $p_top 0]}] [expr {$x + 2.5}] $y_pt 0.23
    dac_vwire m1 [expr {$x + 2.5}] $y_nt $y_pt 0.3
    dac_via1 [expr {$x + 2.5}] $y_link
    dac_via2 [expr {$x + 2.5}] $y_link
    dac_hwire m3 [expr {$x + 2.5}] $left $y_link 0.42
    dac_via2 $left $y_link
}

# ---- the DAC

proc dac_top {{dir build}} {
    file mkdir $dir/mag/dac5 $dir/gds
    set root [pwd]
    cd $dir/mag/dac5
    drc off

    # device cells
    set sources [lay_device sky130_fd_pr__nfet_01v8 [dict create w 1.5 l 1.5 nf 40 guard 1 topc 1 botc 0 viagb 100]]
    set switch_half [lay_device sky130_fd_pr__nfet_01v8 [dict create w 0.5 l 0.15 nf 2 guard 1]]
    set switches [list $switch_half $switch_half]
    foreach width {1 2 4} {
        lappend switches [lay_device sky130_fd_pr__nfet_01v8 [dict create w $width l 0.15 nf 2 guard 1]]
    }
    set nfet [lay_device sky130_fd_pr__nfet_01v8 [dict create w 0.42 l 0.15 nf 2 guard 1 viagb 100]]
    set pfet [lay_device sky130_fd_pr__pfet_01v8 [dict create w 0.84 l 0.15 nf 2 guard 1 viagt 100]]
    set loads [lay_device sky130_fd_pr__res_high_po_2p85 [dict create l 12 nx 8]]
    set mim [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 30 l 30]]
    load dac5

    # rows (y, um): tail tracks over the sources, switches, sp and sn buses, vss bus, inverters, vdd bus
    set y_track {t0 7.0 t1 6.0 t2 5.0 t3 4.0 t4 3.0 sp 8.0}
    set y_switch 12.0
    set y_sp 15.5
    set y_sn 16.5
    set y_vss 19.0
    set y_n 21.0
    set y_p 26.0
    set y_link 23.5
    set y_vdd 29.5
    set y_turn 30.8
    set y_load 42.0
    set y_mim 70.0
    set x_vss 37.0
    set y_ring [expr {$y_mim + 16.3}]
    set y_top [expr {$y_ring + 0.6}]
    set x_spine 7.0
    set x_drop 20.0
    set x_mim 17.0
    set bits_x {-28.0 -14.0 0.0 14.0 28.0}

    # unit sources: one row of 40 fingers, gates in one m1 strap. Odd columns are drains, even ones the
    # common source, and the weights interleave about the centre. M1 and M10 take the two single units
    # next to the ends, each with a dummy finger outside it whose every terminal is on its own drain, so
    # LVS drops it and every unit sees a neighbour on both sides. The strap therefore stops short of the
    # last gate, which goes to t0.
    dac_place $sources XMU 0 0
    load dac5
    set columns [dac_centres $sources ndiffc]
    set drains {iunit t4 t3 t4 t2 t4 t3 t4 sp sp t1 sp t4 t3 t4 t2 t4 t3 t4 t0}
    set gates [dac_centres $sources polycont]
    set y_gate [lindex $gates 0 1]
    dac_hwire m1 [expr {[lindex $columns 0 0] - 0.1}] [lindex $gates end-1 0] $y_gate 0.23
    lassign [lindex [dac_rects $sources polycont] end] x_dummy
    lay_paint m1 $x_dummy [expr {$y_gate - 0.115}] [expr {[lindex $columns end 0] + 0.13}] [expr {$y_gate + 0.115}]
    lay_paint m1 [expr {[lindex $columns end 0] - 0.13}] [lindex $columns end 1] [expr {[lindex $columns end 0] + 0.13}] [expr {$y_gate + 0.115}]
    set y_guard [lindex [lsort -real -index 1 [dac_centres $sources psubdiffcont]] 0 1]
    set last [expr {[llength $columns] - 1}]
    set extent [dict create]
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $columns $k] xc yc
        if {$k % 2 == 0 && $k != 0 && $k != $last} {
            # common source down to the vss bus, tapping the guard on the way
            dac_via1 $xc $yc
            dac_vwire m2 $xc $yc -2.6 0.26
            dac_via1 $xc $y_guard
            continue
        }
        if {$k == 0} {
            set net iunit
        } elseif {$k == $last} {
            set net t0
        } else {
            set net [lindex $drains [expr {($k - 1) / 2}]]
        }
        if {$net eq "iunit"} {
            # M1's diode: its drain and the dummy beside it join the gate strap
            lay_paint m1 [expr {$xc - 0.13}] $yc [expr {$xc + 0.13}] [expr {$y_gate + 0.115}]
            continue
        }
        set y [dict get $y_track $net]
        dac_via1 $xc $yc
        dac_vwire m2 $xc $yc $y 0.26
        dac_via2 $xc $y
        dict lappend extent $net $xc
    }
    dac_hwire m2 [expr {-$x_vss}] $x_vss -2.6 0.8

    # tail tracks, each out to its switch; sp's track to the spine
    for {set bit 0} {$bit < 5} {incr bit} {
        dict lappend extent t$bit [lindex $bits_x $bit]
    }
    dict lappend extent sp [expr {-$x_spine}]
    dict for {net xs} $extent {
        dac_hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $y_track $net] 0.5
    }

    # bits
    for {set bit 0} {$bit < 5} {incr bit} {
        set rows [list $y_switch [dict get $y_track t$bit] $y_n $y_p $y_sp $y_sn $y_vss $y_vdd $y_link $y_turn $y_top]
        dac_bit $bit [lindex $bits_x $bit] [list [lindex $switches $bit] $nfet $pfet] $rows
    }
    load dac5

    # buses across the bits
    dac_hwire m3 [expr {[lindex $bits_x 0] - 0.48}] [expr {[lindex $bits_x end] - 0.48}] $y_sp 0.5
    dac_hwire m3 [expr {[lindex $bits_x 0] + 0.48}] [expr {[lindex $bits_x end] + 0.48}] $y_sn 0.5
    dac_hwire m3 [expr {-$x_vss}] $x_vss $y_vss 0.6
    dac_hwire m3 [expr {[lindex $bits_x 0]}] [lindex $bits_x end] $y_vdd 0.6

    # loads: eight bars, R3 R4 R5 R1 R2 R6 R7 R8 from the left, all tops on load_top
    dac_place $loads XRL 0 $y_load
    load dac5
    set ends [dac_centres $loads xpolycontact]
    set tops {}
    set bottoms {}
    foreach end $ends {
        lassign $end xc yc
        if {$yc > 0} {lappend tops $xc} else {lappend bottoms $xc}
        set y_end [expr {abs($yc)}]
    }
    set y_high [expr {$y_load + $y_end}]
    set y_low [expr {$y_load - $y_end}]
    dac_hwire m1 [lindex $tops 0] [lindex $tops end] $y_high 1.8
    dac_hwire m1 [lindex $bottoms 0] [lindex $bottoms 2] $y_low 1.8
    dac_hwire m1 [lindex $bottoms 5] [lindex $bottoms 7] $y_low 1.8
    foreach x_supply [list [lindex $bottoms 1] [lindex $bottoms 6]] {
        dac_via1 $x_supply $y_low
        dac_vwire m2 $x_supply $y_low $y_vdd 0.26
        dac_via2 $x_supply $y_vdd
    }

    # sp and sn: bar bottoms to the MIM top plates over m3 and m4, spines down to the buses
    foreach {net bar side y_bus} [list sp 3 -1 $y_sp sn 4 1 $y_sn] {
        set x_bar [lindex $bottoms $bar]
        set x_spine_net [expr {$side * $x_spine}]
        dac_via1 $x_bar $y_low
        dac_via2 $x_bar $y_low
        dac_hwire m3 $x_bar [expr {$side * $x_drop}] $y_low 0.5
        dac_via2 $x_spine_net $y_low
        dac_vwire m2 $x_spine_net $y_low [expr {$net eq "sp" ? [dict get $y_track sp] : $y_bus}] 0.26
        dac_via2 $x_spine_net $y_bus
        if {$net eq "sp"} {
            dac_via2 $x_spine_net [dict get $y_track sp]
        }
        dac_via3 [expr {$side * $x_drop}] $y_low
        dac_vwire m4 [expr {$side * $x_drop}] $y_low [expr {$y_mim - 10.0}] 1.0
        dac_place $mim XC$net [expr {$side * $x_mim}] $y_mim
        load dac5
    }

    # MIM bottom plates and the vss bus to spines at both sides
    foreach side {-1 1} {
        set x [expr {$side * $x_vss}]
        dac_vwire m2 $x -2.6 $y_mim 0.8
        dac_via2 $x $y_vss
        dac_hwire m3 $x [expr {$side * ($x_mim + 15.0)}] $y_mim 2.0
        dac_via2 $x $y_mim
    }

    # substrate ring, tied to the vss spines at both ends of each
    set x_ring [expr {$x_vss + 1.6}]
    lay_substrate_ring [expr {-$x_ring}] -4.2 $x_ring $y_ring
    foreach side {-1 1} {
        set x [expr {$side * $x_ring}]
        foreach y [list -2.6 $y_mim] {
            dac_hwire m2 [expr {$side * $x_vss}] $x $y 0.8
            dac_via1 $x $y
        }
    }

    # ports
    dac_label iunit m1 [expr {[lindex $columns 0 0] - 1.0}] [expr {$y_gate - 0.115}] [lindex $columns 0 0] [expr {$y_gate + 0.115}]
    dac_label sp m4 [expr {-$x_drop - 0.5}] 44.0 [expr {-$x_drop + 0.5}] 46.0
    dac_label sn m4 [expr {$x_drop - 0.5}] 44.0 [expr {$x_drop + 0.5}] 46.0
    dac_label vdd m3 -1.0 [expr {$y_vdd - 0.3}] 1.0 [expr {$y_vdd + 0.3}]
    dac_label vss m2 -1.0 -3.0 1.0 -2.2
    lay_box -1.0 [expr {$y_high - 0.9}] 1.0 [expr {$y_high + 0.9}]
    label load_top c m1

    save dac5
    gds write $root/build/gds/dac5.gds
    cd $root
}

dac_top
quit -noprompt
