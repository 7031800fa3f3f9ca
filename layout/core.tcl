# ramvsum core: quadrature network, both VGAs, summing load and decoupling, drawn from the kit's generators

source layout/draw.tcl

# ---- network

# paint a box and its image below the axis
proc net_pair {layer x1 y1 x2 y2} {
    lay_paint $layer $x1 $y1 $x2 $y2
    lay_paint $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc net_via_pair {vias x1 y1 x2 y2} {
    lay_via $vias $x1 $y1 $x2 $y2
    lay_via $vias $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc net_place {top name instance x y {orient 0}} {
    load $top
    getcell $name $orient child 0 0 parent ${x}um ${y}um
    identify $instance
}

proc net_label {name layer x1 y1 x2 y2} {
    lay_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# deep n-well tied to vss_in by its own ring (m1, then a 3 um m2 bus inside it), substrate ring outside
proc net_wells {x1 y1 x2 y2} {
    lay_box $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw
    lay_tap_ring [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}] 1.2 0.3

    foreach {a b c d} [list \
        [expr {$x1 + 0.2}] $y1 [expr {$x1 + 3.2}] $y2 \
        [expr {$x2 - 3.2}] $y1 [expr {$x2 - 0.2}] $y2 \
        $x1 [expr {$y1 + 0.2}] $x2 [expr {$y1 + 3.2}] \
        $x1 [expr {$y2 - 3.2}] $x2 [expr {$y2 - 0.2}]] {
        lay_paint m2 $a $b $c $d
    }
    foreach {a b c d} [list \
        [expr {$x1 + 0.3}] [expr {$y1 + 1.5}] [expr {$x1 + 1.0}] [expr {$y2 - 1.5}] \
        [expr {$x2 - 1.0}] [expr {$y1 + 1.5}] [expr {$x2 - 0.3}] [expr {$y2 - 1.5}] \
        [expr {$x1 + 1.5}] [expr {$y1 + 0.3}] [expr {$x2 - 1.5}] [expr {$y1 + 1.0}] \
        [expr {$x1 + 1.5}] [expr {$y2 - 1.0}] [expr {$x2 - 1.5}] [expr {$y2 - 0.3}]] {
        lay_paint via1 $a $b $c $d
    }

    # the substrate tap sits 2 um outside the deep n-well
    set sx1 [expr {$x1 - 2.0}]
    set sy1 [expr {$y1 - 2.0}]
    set sx2 [expr {$x2 + 2.0}]
    set sy2 [expr {$y2 + 2.0}]
    lay_box $sx1 $sy1 $sx2 $sy2
    sky130::subconn_guard_draw
    lay_tap_ring $sx1 $sy1 $sx2 $sy2 0.6 0.6
}

# c4 is XC4's side in um; 5 to 14 was drawn DRC clean, and below 4 its plate misses the via2 strap
proc net_core_net {{c4 8.5} {dir build}} {
    # cells are saved in the working folder, so work in build/mag/core
    file mkdir $dir/mag/core $dir/gds
    set home [pwd]
    cd $dir/mag/core
    drc off
    set top core_net

    # device cells
    set cap30 [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 30 l 30]]
    set res_wide [lay_device sky130_fd_pr__res_high_po_5p73 [dict create l 10.9 nx 4 viagl 100]]
    set cap15 [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 15 l 15]]
    set res_thin [lay_device sky130_fd_pr__res_high_po_0p35 [dict create l 4.6 viagt 100]]
    set cap_shunt [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w $c4 l $c4]]
    load $top

    # branch slots centred on slot_x: series arm (R1 above, C3 below) and shunt arm (C2 above, R5 below)
    set slot_x -28.5
    set series_y 13.5
    set shunt_y 36.0
    set block_x -64.0
    set block_y 18.5
    # a MIM's plate sits 0.73 um left of its cell origin
    set mim_x [expr {$slot_x + 0.73}]
    set shunt_x [expr {-83.0 - $c4 / 2.0 - 0.2}]
    set dnw_left [expr {$shunt_x - $c4 / 2.0 - 0.2 - 8.1}]
    set edge [expr {$dnw_left - 2.6}]
    # resistor pad extent from the generator: half width, then inner and outer edge from the bar centre
    set pad_x 12.16
    set pad_in 5.425
    set pad_out 7.47

    # XC1: DC block, flipped so its bottom-plate vias face rfin
    net_place $top $cap30 XC1_0 $block_x $block_y h
    net_place $top $cap30 XC1_1 $block_x [expr {-$block_y}] h

    # branches, each four-bar resistor one generator cell
    net_place $top $res_wide XR1 $slot_x $series_y
    net_place $top $cap15 XC2 $mim_x $shunt_y
    net_place $top $cap15 XC3 $mim_x [expr {-$series_y}]
    net_place $top $res_wide XR5 $slot_x [expr {-$shunt_y}]
    net_place $top $res_thin XR9 -12.5 40.0
    net_place $top $res_thin XR10 -12.5 -40.0 v

    # shunt MIM centred on the axis, rotated so its bottom-plate vias face away from rfin
    net_place $top $cap_shunt XC4 $shunt_x 0.73 270

    load $top
    net_wells $dnw_left -54.0 -2.6 54.0

    # rfin: m3 stub in, up to m4 over XC4's top plate, then a bar onto both XC1 bottom-plate via rows
    # the via stays 1.2 um from XC4's plate and 1.34 um from its capm
    lay_paint m3 $edge -1.0 [expr {$dnw_left + 5.5}] 1.0
    lay_via via3 [expr {$dnw_left + 3.5}] -1.0 [expr {$dnw_left + 5.5}] 1.0
    lay_paint m4 [expr {$dnw_left + 3.5}] -1.0 -79.5 1.0
    lay_paint m4 -81.5 -8.0 -79.5 8.0

    # split: XC1 top plates out to a bar, a trunk on the axis, equal drops to R1 and C3
    net_pair m4 -48.6 3.9 -45.5 33.1
    lay_paint m4 -47.5 -33.1 -45.5 33.1
    lay_paint m4 -47.5 -1.0 -18.6 1.0
    lay_paint m4 -20.6 -7.0 -18.6 8.0
    lay_via {via1 via2 via3} -20.6 6.2 -18.6 7.9

    # pad straps: R1 both ends, R5 both ends
    foreach y [list $series_y [expr {-$shunt_y}]] {
        foreach side {-1 1} {
            lay_paint m1 [expr {$slot_x - $pad_x}] [expr {$y + $side * $pad_in}] \
                [expr {$slot_x + $pad_x}] [expr {$y + $side * $pad_out}]
        }
    }

    # outi and outq: series arm to shunt arm by equal m4 links, a tap from each to the output bar and stub
    lay_via {via1 via2 via3} -29.5 19.1 -27.5 20.8
    lay_via {via1 via2 via3} -29.5 -30.4 -27.5 -28.7
    lay_paint m4 -29.5 19.0 -27.5 28.9
    lay_paint m4 -29.5 -30.5 -27.5 -20.7
    net_pair m4 -29.5 23.5 -7.5 25.5
    net_pair m4 -9.5 23.5 -7.5 51.0
    net_via_pair via3 -9.5 49.0 -7.5 51.0
    net_pair m3 -9.5 49.0 0.0 51.0

    # gate-side DC returns: the near pad to the output bar, the far pad and guard up to the ring
    net_pair m1 -12.625 36.2 -9.4 37.2
    net_via_pair {via1 via2 via3} -9.5 35.9 -7.5 37.5
    net_pair m1 -13.0 43.5 -12.0 53.2

    # vss_in: shunt plates and pads to the ring, guards to an inner bus between XC1 and the slots
    lay_paint m3 -35.0 43.0 -22.0 53.6
    lay_via via2 -35.0 51.1 -22.0 53.5
    lay_via via1 -35.0 -43.3 -22.0 -41.6
    lay_paint m2 -35.0 -53.6 -22.0 -41.6
    lay_paint m2 -45.5 -53.6 -42.5 53.6
    foreach y [list $series_y [expr {-$shunt_y}]] {
        lay_paint m1 -45.3 [expr {$y - 7.0}] -41.2 [expr {$y + 7.0}]
        lay_via via1 -45.2 [expr {$y - 6.0}] -42.8 [expr {$y + 6.0}]
    }

    # XC4's bottom plate to the left ring, clear of the rfin via
    lay_paint m3 [expr {$dnw_left + 0.2}] -4.45 [expr {$shunt_x - $c4 / 2.0}] -2.0
    lay_via via2 [expr {$dnw_left + 0.5}] -4.2 [expr {$dnw_left + 2.9}] -2.25
    lay_paint m2 $edge -7.0 [expr {$dnw_left + 3.2}] -4.0

    # ports
    net_label rfin m3 $edge -1.0 [expr {$edge + 1.0}] 1.0
    net_label outi m3 -1.0 49.0 0.0 51.0
    net_label outq m3 -1.0 -51.0 0.0 -49.0
    net_label vss_in m2 $edge -7.0 [expr {$edge + 1.0}] -4.0
    net_label vss m1 -1.2 -10.0 0.0 10.0
    lay_box -40.0 -1.0 -38.0 1.0
    label split c m4

    select top cell
    puts "core_net bbox (internal units): [box values]"
    save $top
    cd $home
}

# ---- VGA pair
# Paint a box given in um on one side; side -1 mirrors it about the axis
proc vga_paint {side layer x1 y1 x2 y2} {
    set ya [expr {$side * $y1}]
    set yb [expr {$side * $y2}]
    box values ${x1}um [expr {min($ya, $yb)}]um ${x2}um [expr {max($ya, $yb)}]um
    paint $layer
}

proc vga_via {side kind x1 y1 x2 y2} {
    set ya [expr {$side * $y1}]
    set yb [expr {$side * $y2}]
    box values ${x1}um [expr {min($ya, $yb)}]um ${x2}um [expr {max($ya, $yb)}]um
    sky130::${kind}_draw
}

proc vga_label {side layer name x y} {
    set y [expr {$side * $y}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Shorten the pair's diffusion contacts to the strapped half of each column: drains (odd) keep the
# lower half and sources (even) the upper half, so facing li columns of sum and tail only meet end to
# end. Each kept contact stops 0.08 um short of its li, which ends flush with the mcon row.
proc vga_pair_contacts {cell nf} {
    load $cell
    set li_end 0.39
    set contact_end [expr {$li_end + 0.08}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * 0.48}]
        set x1 [expr {$x - 0.085}]
        set x2 [expr {$x + 0.085}]
        if {$k % 2} {set sign 1} else {set sign -1}
        set cut [expr {-$sign * $contact_end}]
        set edge [expr {$sign * 1.19}]
        set li_edge [expr {$sign * 1.27}]
        set li_stop [expr {-$sign * $li_end}]
        box values ${x1}um [expr {min($cut, $edge)}]um ${x2}um [expr {max($cut, $edge)}]um
        erase ndiffc
        paint ndiff
        box values ${x1}um [expr {min($cut, $li_stop)}]um ${x2}um [expr {max($cut, $li_stop)}]um
        paint locali
        box values ${x1}um [expr {min($li_stop, $li_edge)}]um ${x2}um [expr {max($li_stop, $li_edge)}]um
        erase locali
    }
    save $cell
}

proc vga_place {cell instance side x y} {
    load core_vgas
    if {$side > 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell v child 0 0 parent ${x}um -${y}um
    }
    identify $instance
}

# Column k of a device centred at x sits at x + (k - nf/2) * 0.48 um (finger pitch at L = 0.15, W = 2.5)
proc vga_column {x nf k} {
    return [expr {$x + ($k - $nf / 2.0) * 0.48}]
}

# Odd columns (drains) to an m2 band on the axis side, even columns (sources) to one on the far side,
# both gate-contact rows strapped in m1 and m2 out to x_gate
proc vga_fet_straps {side x y nf x_gate} {
    set first [vga_column $x $nf 0]
    set last [vga_column $x $nf $nf]

    # via1 on every column. Its m1 grows along the column: grown sideways, as via1_draw does, it would
    # break m1 spacing at the 0.48 um pitch.
    for {set k 0} {$k <= $nf} {incr k} {
        set column [vga_column $x $nf $k]
        if {$k % 2} {set band {-1.1 -0.7}} else {set band {0.7 1.1}}
        lassign $band y1 y2
        vga_paint $side m1 [expr {$column - 0.13}] [expr {$y + $y1 - 0.05}] [expr {$column + 0.13}] [expr {$y + $y2 + 0.05}]
        vga_paint $side via1 [expr {$column - 0.13}] [expr {$y + $y1}] [expr {$column + 0.13}] [expr {$y + $y2}]
    }

    # drain and source bands, m2 and m3 joined by one via2 row
    foreach {y1 y2} {-1.25 -0.6 0.6 1.25} {
        vga_paint $side m2 [expr {$first - 0.25}] [expr {$y + $y1}] [expr {$last + 0.25}] [expr {$y + $y2}]
        vga_via $side via2 [expr {$first}] [expr {$y + $y1 + 0.15}] [expr {$last}] [expr {$y + $y2 - 0.15}]
        vga_paint $side m3 [expr {$first - 0.1}] [expr {$y + $y1 + 0.1}] [expr {$last + 0.1}] [expr {$y + $y2 - 0.1}]
    }

    # gate rows: m1 strap over the poly-contact pads, 0.14 um from the columns and the guard's m1
    set gate_first [expr {$first + 0.24 - 0.145}]
    set gate_last [expr {$last - 0.24 + 0.145}]
    foreach {y1 y2} {1.39 1.78 -1.78 -1.39} {
        vga_paint $side m1 $gate_first [expr {$y + $y1}] $gate_last [expr {$y + $y2}]
        vga_paint $side m2 [expr {min($gate_first, $x_gate)}] [expr {$y + $y1}] [expr {max($gate_last, $x_gate)}] [expr {$y + $y2}]
        for {set k 0} {$k < $nf} {incr k 4} {
            set finger [expr {[vga_column $x $nf $k] + 0.24}]
            vga_paint $side via1 [expr {$finger - 0.13}] [expr {$y + $y1 + 0.065}] [expr {$finger + 0.13}] [expr {$y + $y2 - 0.065}]
        }
    }
}

# The guard's outer m1 widened, with a via1 and a via2 under an m3 bar from x to x + 2
proc vga_guard_tie {side x y} {
    vga_paint $side m1 $x [expr {$y + 1.92}] [expr {$x + 2.0}] [expr {$y + 2.65}]
    vga_paint $side m2 [expr {$x + 0.1}] [expr {$y + 2.25}] [expr {$x + 1.9}] [expr {$y + 2.65}]
    vga_paint $side via1 [expr {$x + 0.2}] [expr {$y + 2.32}] [expr {$x + 0.46}] [expr {$y + 2.58}]
    vga_via $side via2 [expr {$x + 1.0}] [expr {$y + 2.3}] [expr {$x + 1.6}] [expr {$y + 2.6}]
}

# One VGA; every y is given for the I side and mirrored for Q
proc vga_half {side branch cells} {
    lassign $cells mim resistor fet_tail fet_pair

    # rows: the steering pair 4.0 um off the axis, M1 above it with 1 um between the guards' m1
    set y_pair 4.0
    set y_tail 9.3
    set x_tail 77.455
    set x_dump 65.055
    set x_sum 97.165
    set x_gate 52.0
    set x_sn 49.4
    set x_sp 113.02
    set top 85.0

    # C1: four 19.9 um units, bottom plate (in) on m3, top plate (gate) on m4
    vga_place $mim XC1$branch $side 24.0 50.0
    # R1: vbg end toward the axis, gate end up
    vga_place $resistor XR1$branch $side 45.0 17.0
    # M1 and the steering pair
    vga_place $fet_tail XM1$branch $side $x_tail $y_tail
    vga_place $fet_pair XM2$branch $side $x_sum $y_pair
    vga_place $fet_pair XM3$branch $side $x_dump $y_pair

    # in: m3 fill joins the four bottom plates; stub out of the left edge at y = 50
    vga_paint $side m3 23.4 29.1 24.6 70.9
    vga_paint $side m3 1.64 49.4 46.36 50.6
    vga_paint $side m3 0.0 49.0 2.5 51.0
    vga_label $side m3 in_$branch 0.5 50.0

    # gate: top-plate stubs down to one m4 bar, 0.3 um clear of the bottom-plate stubs, then to the M1 gate bar
    vga_paint $side m4 11.53 27.0 12.05 28.5
    vga_paint $side m4 34.49 27.0 35.01 28.5
    vga_paint $side m4 11.53 27.0 52.4 28.2
    vga_paint $side m3 51.6 27.0 52.4 28.2
    vga_via $side via2 51.66 27.2 52.34 28.0
    vga_via $side via3 51.7 27.3 52.3 27.9
    vga_paint $side m2 [expr {$x_gate - 0.4}] 7.52 [expr {$x_gate + 0.4}] 28.2
    vga_paint $side m1 44.875 22.8 52.4 23.3
    vga_paint $side via1 51.87 22.92 52.13 23.18
    vga_label $side m2 gate_$branch $x_gate 20.0

    # vbg: R1's lower end onto the bus that crosses the axis
    vga_paint $side m1 44.85 10.5 45.15 11.5
    vga_paint $side via1 44.87 10.87 45.13 11.13

    # device straps
    vga_fet_straps $side $x_tail $y_tail 100 $x_gate
    vga_fet_straps $side $x_dump $y_pair 60 [expr {$x_sn - 0.4}]
    vga_fet_straps $side $x_sum $y_pair 60 [expr {$x_sp + 0.4}]

    # sn and sp: gate bars out of the far edge
    vga_paint $side m2 [expr {$x_sn - 0.4}] 2.22 [expr {$x_sn + 0.4}] $top
    vga_paint $side m2 [expr {$x_sp - 0.4}] 2.22 [expr {$x_sp + 0.4}] $top
    vga_label $side m2 sn_$branch $x_sn [expr {$top - 0.3}]
    vga_label $side m2 sp_$branch $x_sp [expr {$top - 0.3}]

    # tail: one m3 plate from the pair's source bands to M1's drain band
    vga_paint $side m3 53.0 4.7 111.7 8.8
    vga_label $side m3 tail_$branch 81.1 6.6

    # drains: M2 to sum and M3 to vdump, each on an m3 plate down to the axis
    vga_paint $side m3 [expr {$x_sum - 14.6}] 0.0 [expr {$x_sum + 14.6}] 3.3
    vga_paint $side m3 [expr {$x_dump - 14.6}] 0.0 [expr {$x_dump + 14.6}] 3.3

    # vss shield between M2's sum and tail straps on m2 and m3, tied up the right edge to the vss bar
    vga_paint $side m2 82.5 3.85 111.8 4.15
    vga_paint $side m3 82.3 3.8 114.6 4.2
    foreach x {84.0 90.0 96.0 102.0 108.0} {
        vga_via $side via2 $x 3.86 [expr {$x + 0.8}] 4.14
    }
    vga_paint $side m3 113.8 3.8 114.6 74.0

    # vss: m1 ties between the guards, m3 bars from M1's sources and guard to the strap
    foreach x {56.0 66.0 76.0 86.0 96.0} {
        vga_paint $side m1 $x 6.0 [expr {$x + 1.0}] 7.3
    }
    foreach x {56.0 66.0 76.0 86.0 96.0 106.0} {
        vga_paint $side m1 $x 0.0 [expr {$x + 1.0}] 1.95
    }
    foreach x {55.0 61.0 67.0 73.0 79.0 85.0 91.0 97.0} {
        vga_guard_tie $side $x $y_tail
        vga_paint $side m3 $x 9.8 [expr {$x + 2.0}] 78.0
    }
    vga_paint $side m3 0.0 74.0 116.0 78.0
    vga_label $side m3 vss 30.0 76.0

    # vdump: m4 bars from M3's drain plate over the tail device to the strap
    foreach x {54.0 59.0 64.0 69.0 74.0} {
        vga_via $side via3 $x 1.0 [expr {$x + 1.2}] 3.0
        vga_paint $side m4 $x 1.0 [expr {$x + 1.2}] $top
    }
    vga_paint $side m4 0.0 79.0 116.0 $top
    vga_label $side m4 vdump 30.0 82.0
}

proc vga_core_vgas {} {
    set root [pwd]
    file mkdir build/mag/core build/gds
    cd build/mag/core

    # start from an empty cell: load would read an old core_vgas.mag and paint over it
    file delete -force core_vgas.mag

    set mim [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 19.9 l 19.9 nx 2 ny 2]]
    set resistor [lay_device sky130_fd_pr__res_high_po_0p35 [dict create l 10 guard 0]]
    set fet_tail [lay_device sky130_fd_pr__nfet_01v8 [dict create w 2.5 l 0.15 nf 100 guard 1 viagb 100 viagt 100]]
    # The pair's drain m1 covers only the axis half of each column and its source m1 the other half, so
    # neighbouring columns barely face each other: that coupling is tail to sum, and word 0 leaks through it.
    # The generator's even columns are its drains (viadrn), which are our sources; "+" anchors at the bottom.
    set fet_pair [lay_device sky130_fd_pr__nfet_01v8 [dict create w 2.5 l 0.15 nf 60 guard 1 viagb 100 viagt 100 viasrc +30 viadrn -30]]
    vga_pair_contacts $fet_pair 60
    set cells [list $mim $resistor $fet_tail $fet_pair]

    load core_vgas
    vga_half 1 i $cells
    vga_half -1 q $cells

    # vbg bus across the axis, far from sum, with its stub beside R1
    vga_paint 1 m2 44.7 -11.3 45.3 11.3
    vga_paint 1 m2 44.7 10.7 47.6 11.3
    vga_paint 1 m2 47.0 10.7 47.6 85.0
    vga_label 1 m2 vbg 47.3 84.7

    # sum: both M2 drain plates meet on the axis and leave the right edge
    vga_paint 1 m3 82.5 -2.0 116.0 2.0
    vga_label 1 m3 sum 115.5 0.0

    save core_vgas
    cd $root
}

# ---- the core: network and VGAs placed, load and decoupling drawn beside them, ports labelled

proc core_place {cell x y {orient 0}} {
    load core
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# a port label on plain metal painted in the top cell
proc core_label {name layer x1 y1 x2 y2} {
    lay_paint $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# map a point of an unrotated cell placed at (x, y) with Magic's orientation
proc core_turn {orient px py x y} {
    switch $orient {
        0 {return [list [expr {$x + $px}] [expr {$y + $py}]]}
        90 {return [list [expr {$x + $py}] [expr {$y - $px}]]}
        180 {return [list [expr {$x - $px}] [expr {$y - $py}]]}
        270 {return [list [expr {$x - $py}] [expr {$y + $px}]]}
    }
}

proc core_turn_paint {layer orient x y x1 y1 x2 y2} {
    lassign [core_turn $orient $x1 $y1 $x $y] ax ay
    lassign [core_turn $orient $x2 $y2 $x $y] bx by
    lay_paint $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

# MIM decoupling array centred at (x, y). Bottom plates joined by an m3 sheet; top plates by an m4 bar on the
# side that orient turns the array's top edge to (0 up, 90 right, 180 down, 270 left). The generator puts
# each column's plate 0.73 um left of its pitch centre and its bottom-plate strips up to the array's edge, so
# the bar stands 0.4 um off that edge on stubs from the plates.
proc core_decap {cell nx ny x y orient} {
    set pitch_x 33.06
    set pitch_y 31.6
    core_place $cell $x $y $orient
    set half_x [expr {$nx * $pitch_x / 2.0}]
    set half_y [expr {$ny * $pitch_y / 2.0}]
    core_turn_paint m3 $orient $x $y [expr {-$half_x + 0.2}] [expr {-$half_y + 0.6}] [expr {$half_x - 0.2}] [expr {$half_y - 0.6}]
    for {set column 0} {$column < $nx} {incr column} {
        set cx [expr {-0.73 + ($column - ($nx - 1) / 2.0) * $pitch_x}]
        core_turn_paint m4 $orient $x $y [expr {$cx - 0.26}] [expr {$half_y - 0.5}] [expr {$cx + 0.26}] [expr {$half_y + 0.5}]
    }
    core_turn_paint m4 $orient $x $y [expr {-$half_x + 0.4}] [expr {$half_y + 0.4}] [expr {$half_x - 0.4}] [expr {$half_y + 2.4}]
}

# a box above the axis (side 1) or its image below it (side -1)
proc core_side_paint {side layer x1 y1 x2 y2} {
    lay_paint $layer $x1 [expr {min($side * $y1, $side * $y2)}] $x2 [expr {max($side * $y1, $side * $y2)}]
}

proc core_side_via {side vias x1 y1 x2 y2} {
    lay_via $vias $x1 [expr {min($side * $y1, $side * $y2)}] $x2 [expr {max($side * $y1, $side * $y2)}]
}

proc core_side_label {side name layer x1 y1 x2 y2} {
    core_label $name $layer $x1 [expr {min($side * $y1, $side * $y2)}] $x2 [expr {max($side * $y1, $side * $y2)}]
}

proc core_core {} {
    set root [pwd]
    net_core_net
    vga_core_vgas
    cd build/mag/core
    file delete -force core.mag

    # the VGAs 3 um right of the network, so their inputs meet its outputs on straight m3 at y = +-50
    set gap 3.0
    set vga_right [expr {$gap + 116.0}]
    load core
    core_place core_net 0 0
    core_place core_vgas $gap 0

    # summing load: six bars turned to lie along x, sum pads on the left and vdd pads on the right
    set load [lay_device sky130_fd_pr__res_high_po_5p73 [dict create l 4.75 nx 6 guard 1 viagl 100 viagr 100]]
    set dump [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 30 l 30 nx 8 ny 2]]
    set supply [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 30 l 30 nx 7 ny 4]]
    load core
    set load_x [expr {$vga_right + 8.0}]
    core_place $load $load_x 0 90

    # outi and outq into the VGA inputs
    foreach y {49.0 -51.0} {
        lay_paint m3 -0.5 $y [expr {$gap + 0.5}] [expr {$y + 2.0}]
    }

    # sum: the VGAs' m3 on the axis into an m1-to-m3 bar over the left pads
    set sum_x1 [expr {$load_x - 4.4}]
    set sum_x2 [expr {$load_x - 2.35}]
    lay_paint m1 $sum_x1 -18.4 $sum_x2 18.4
    lay_via {via1 via2} [expr {$sum_x1 + 0.2}] -17.9 [expr {$sum_x2 - 0.2}] 17.9
    lay_paint m3 [expr {$vga_right - 0.5}] -2.0 [expr {$sum_x1 + 0.5}] 2.0

    # vdd: the right pads up to m4 and across to the decoupling array's bar
    set vdd_x1 [expr {$load_x + 2.35}]
    set vdd_x2 [expr {$load_x + 4.4}]
    lay_paint m1 $vdd_x1 -18.4 $vdd_x2 18.4
    lay_via {via1 via2 via3} [expr {$vdd_x1 + 0.2}] -17.9 [expr {$vdd_x2 - 0.2}] 17.9
    # the array stands clear of the dump arrays, whose right edge is at x = 140
    set supply_bar 141.5
    set supply_x [expr {$supply_bar + 2.4 + 0.4 + 4 * 31.6 / 2.0}]
    core_decap $supply 7 4 $supply_x 0 270
    lay_paint m4 $vdd_x1 -18.0 [expr {$supply_bar + 1.0}] 18.0
    core_label vdd m4 $vdd_x1 -1.0 $vdd_x2 1.0

    # dump decoupling: one 8 x 2 array over each VGA, its bar on the VGA's vdump strap
    set dump_y [expr {85.0 + 2.0 + 0.4 + 2 * 31.6 / 2.0}]
    set dump_x [expr {140.0 - 8 * 33.06 / 2.0}]
    core_decap $dump 8 2 $dump_x $dump_y 180
    core_decap $dump 8 2 $dump_x [expr {-$dump_y}] 0

    set top [expr {$dump_y + 31.6}]

    # vss: the VGAs' straps joined to the dump arrays' bottom plates over the vdump straps, to the supply
    # array's bottom plates, to the network's substrate ring and to the load's guard
    foreach side {1 -1} {
        core_side_paint $side m3 $gap 77.0 $vga_right 88.5
        core_side_paint $side m3 $vga_right 74.0 [expr {$supply_x - 62.0}] 78.0
        core_side_via $side {via1 via2} -1.1 53.5 -0.1 55.5
        core_side_paint $side m3 -1.2 53.4 0.0 88.5
        core_side_paint $side m1 [expr {$load_x - 4.0}] 18.84 [expr {$load_x + 4.0}] 20.4
        core_side_via $side {via1 via2} [expr {$load_x - 3.0}] 19.6 [expr {$load_x + 3.0}] 20.2
        core_side_paint $side m3 [expr {$load_x - 1.0}] 19.5 [expr {$load_x + 1.0}] 78.0
    }

    # DAC and bias inputs: the VGAs' m2 stubs run on under the dump arrays to the core's edge
    foreach {name x1 x2 side} {vbg 47.0 47.6 1 sn_i 49.0 49.8 1 sp_i 112.62 113.42 1 sn_q 49.0 49.8 -1 sp_q 112.62 113.42 -1} {
        core_side_paint $side m2 [expr {$gap + $x1}] 84.0 [expr {$gap + $x2}] $top
        core_side_label $side $name m2 [expr {$gap + $x1}] [expr {$top - 1.0}] [expr {$gap + $x2}] $top
    }

    # ports, and the inner nets that the matching check reads
    core_label rfin m3 -102.6 -1.0 -101.6 1.0
    core_label vss_in m2 -102.6 -7.0 -101.6 -4.0
    core_label vss m3 [expr {$vga_right + 2.0}] 74.0 [expr {$vga_right + 3.0}] 78.0
    core_label vdump m4 [expr {$gap + 8.0}] 80.0 [expr {$gap + 10.0}] 84.0
    core_label sum m3 $vga_right -2.0 [expr {$vga_right + 1.0}] 2.0
    core_label outi m3 -0.5 49.0 0.5 51.0
    core_label outq m3 -0.5 -51.0 0.5 -49.0
    core_label gate_i m2 [expr {$gap + 51.6}] 19.0 [expr {$gap + 52.4}] 21.0
    core_label gate_q m2 [expr {$gap + 51.6}] -21.0 [expr {$gap + 52.4}] -19.0

    save core
    gds write $root/build/gds/core.gds
    cd $root
}

core_core
quit -noprompt
