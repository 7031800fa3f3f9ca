# ramvsum buffer: source follower in its own deep n-well, current source, DC block, back-termination and decoupling

source layout/draw.tcl

proc buf_place {cell instance x y {orient 0}} {
    load buffer
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $instance
}

proc buf_label {name layer x1 y1 x2 y2 {port 1}} {
    lay_paint $layer $x1 $y1 $x2 $y2
    lay_box $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {port make}
}

# Column k of a device centred at x (finger pitch 0.48 um at L = 0.15, W = 2.5)
proc buf_column {x nf k} {
    return [expr {$x + ($k - $nf / 2.0) * 0.48}]
}

# Straps of one row device centred at (x, 0). Columns of parity `down` go to the lower m2/m3 band, the
# others to the upper one; both gate-contact rows are strapped in m1 and m2 out to an m2 bar at x_gate.
# A lower upper_top keeps the upper band further from the gate row beside it.
proc buf_fet_straps {x nf down x_gate {upper_top 1.25}} {
    set first [buf_column $x $nf 0]
    set last [buf_column $x $nf $nf]

    # via1 on every column, its m1 grown along the column to keep m1 spacing at the 0.48 um pitch
    for {set k 0} {$k <= $nf} {incr k} {
        set column [buf_column $x $nf $k]
        if {$k % 2 == $down} {set band {-1.1 -0.7}} else {set band {0.7 1.1}}
        lassign $band y1 y2
        lay_paint m1 [expr {$column - 0.13}] [expr {$y1 - 0.05}] [expr {$column + 0.13}] [expr {$y2 + 0.05}]
        lay_paint via1 [expr {$column - 0.13}] $y1 [expr {$column + 0.13}] $y2
    }

    # bands, m2 and m3 joined by one via2 row
    foreach {y1 y2} [list -1.25 -0.6 0.6 $upper_top] {
        set inset [expr {min(0.15, ($y2 - $y1 - 0.3) / 2.0)}]
        lay_paint m2 [expr {$first - 0.25}] $y1 [expr {$last + 0.25}] $y2
        lay_box $first [expr {$y1 + $inset}] $last [expr {$y2 - $inset}]
        sky130::via2_draw
        lay_paint m3 [expr {$first - 0.1}] [expr {$y1 + 0.1}] [expr {$last + 0.1}] [expr {$y2 - 0.1}]
    }

    # gate rows over the poly-contact pads
    set gate_first [expr {$first + 0.24 - 0.145}]
    set gate_last [expr {$last - 0.24 + 0.145}]
    foreach {y1 y2} {1.39 1.78 -1.78 -1.39} {
        lay_paint m1 $gate_first $y1 $gate_last $y2
        lay_paint m2 [expr {min($gate_first, $x_gate - 0.35)}] $y1 [expr {max($gate_last, $x_gate + 0.35)}] $y2
        for {set k 0} {$k < $nf} {incr k 4} {
            set finger [expr {[buf_column $x $nf $k] + 0.24}]
            lay_paint via1 [expr {$finger - 0.13}] [expr {$y1 + 0.065}] [expr {$finger + 0.13}] [expr {$y2 - 0.065}]
        }
    }
    lay_paint m2 [expr {$x_gate - 0.35}] -1.78 [expr {$x_gate + 0.35}] 1.78
}

# The guard's outer m1 widened at x, with a via1 and a via2 up to the plate on that side (side 1 up, -1 down)
proc buf_guard_tie {side x} {
    foreach {layer x1 y1 x2 y2} [list \
        m1 $x 1.92 [expr {$x + 2.0}] 2.65 \
        m2 [expr {$x + 0.1}] 2.25 [expr {$x + 1.9}] 2.65 \
        via1 [expr {$x + 0.2}] 2.32 [expr {$x + 0.46}] 2.58] {
        lay_paint $layer $x1 [expr {min($side * $y1, $side * $y2)}] $x2 [expr {max($side * $y1, $side * $y2)}]
    }
    lay_box [expr {$x + 1.0}] [expr {min($side * 2.3, $side * 2.6)}] [expr {$x + 1.6}] [expr {max($side * 2.3, $side * 2.6)}]
    sky130::via2_draw
}

# MIM array of 30 x 30 um units centred at (x, y): bottom plates joined by an m3 sheet, top plates by an m4
# bar below the array (side -1) or above it (side 1), reached by 20 um stubs from the row nearest the bar
proc buf_mim_array {cell nx ny x y side bar} {
    set pitch_x 33.06
    set pitch_y 31.6
    buf_place $cell X$cell $x $y
    set half_x [expr {$nx * $pitch_x / 2.0}]
    set half_y [expr {$ny * $pitch_y / 2.0}]
    lay_paint m3 [expr {$x - $half_x + 0.2}] [expr {$y - $half_y + 0.6}] [expr {$x + $half_x - 0.2}] [expr {$y + $half_y - 0.6}]
    set edge [expr {$y + $side * ($half_y - $pitch_y / 2.0 + 14.805)}]
    set near [expr {$y + $side * ($half_y + 0.4)}]
    set far [expr {$near + $side * $bar}]
    for {set column 0} {$column < $nx} {incr column} {
        set cx [expr {$x - 0.73 + ($column - ($nx - 1) / 2.0) * $pitch_x}]
        lay_paint m4 [expr {$cx - 10.0}] [expr {min($edge - $side, $near)}] [expr {$cx + 10.0}] [expr {max($edge - $side, $near)}]
    }
    lay_paint m4 [expr {$x - $half_x + 0.4}] [expr {min($near, $far)}] [expr {$x + $half_x - 0.4}] [expr {max($near, $far)}]
}

proc buf_buffer {} {
    set root [pwd]
    file mkdir build/mag/buffer build/gds
    cd build/mag/buffer
    file delete -force buffer.mag
    drc off

    # device cells
    set follower [lay_device sky130_fd_pr__nfet_01v8_lvt [dict create w 2.5 l 0.15 nf 150 guard 1 viagb 100 viagt 100]]
    set source [lay_device sky130_fd_pr__nfet_01v8 [dict create w 2.5 l 0.15 nf 80 guard 1 viagb 100 viagt 100]]
    set array [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 30 l 30 nx 3 ny 2]]
    set block_array [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 30 l 30 nx 3 ny 3]]
    set cap30 [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 30 l 30]]
    set cap13 [lay_device sky130_fd_pr__cap_mim_m3_1 [dict create w 13 l 13]]
    set damper [lay_device sky130_fd_pr__res_high_po_5p73 [dict create l 1.5 nx 4 guard 0]]
    set termination [lay_device sky130_fd_pr__res_high_po_5p73 [dict create l 1.75 nx 7 guard 0]]
    set gate_resistor [lay_device sky130_fd_pr__res_high_po_0p35 [dict create l 10 guard 0]]
    load buffer

    # floorplan: M1 and M2 on one row at y = 0 with src below them, the decoupling above and the DC block
    # below; sum enters on the left, out and vbuf leave on the right
    set m1_x 70.0
    set m2_x 133.6
    set gate1_x 32.65
    set gate2_x 154.6
    set array_x 104.61
    set decap_y 40.6
    set block_y -56.4
    set right 192.0

    buf_place $follower XM1 $m1_x 0
    buf_place $source XM2 $m2_x 0
    # M1's drain band is kept 0.24 um off the upper gate row: at 0.14 um it coupled sum to vdd
    buf_fet_straps $m1_x 150 0 $gate1_x 1.15
    buf_fet_straps $m2_x 80 1 $gate2_x

    # deep n-well around M1, tied with its p-well to src; substrate ring outside it
    set dnw {30.6 -4.8 109.4 4.8}
    lassign $dnw dx1 dy1 dx2 dy2
    lay_box $dx1 $dy1 $dx2 $dy2
    sky130::deep_nwell_draw
    lay_tap_ring [expr {$dx1 - 0.03}] [expr {$dy1 - 0.03}] [expr {$dx2 + 0.03}] [expr {$dy2 + 0.03}] 1.2 0.3
    set sx1 [expr {$dx1 - 2.0}]
    set sy1 [expr {$dy1 - 2.0}]
    set sx2 [expr {$dx2 + 2.0}]
    set sy2 [expr {$dy2 + 2.0}]
    lay_box $sx1 $sy1 $sx2 $sy2
    sky130::subconn_guard_draw
    lay_tap_ring $sx1 $sy1 $sx2 $sy2 0.6 0.6
    load buffer

    # src: both lower bands on one m3 plate that runs into the DC block's bottom plates; M1's guard and
    # the n-well ring come up to it
    lay_paint m3 33.9 -9.8 152.9 -0.7
    foreach x {40.0 52.0 64.0 76.0 88.0 100.0} {
        buf_guard_tie -1 $x
        lay_via {via1 via2} [expr {$x + 2.0}] -4.95 [expr {$x + 6.0}] -4.0
    }

    # vdd: via3 straight off M1's upper band onto an m4 plate that runs into the decoupling's bar, one layer
    # further from the upper gate row (sum) than an m3 plate would be
    lay_box 34.05 0.72 105.95 1.04
    sky130::via3_draw
    lay_paint m4 33.9 0.6 106.1 8.6

    # vss: M2's upper band into the decoupling's bottom plates; M2's guard to the same plate and, by m1,
    # to the substrate ring
    lay_paint m3 114.3 0.7 153.4 10.0
    foreach x {116.0 124.0 132.0 140.0 148.0} {
        buf_guard_tie 1 $x
    }
    lay_paint m1 [expr {$sx2 + 0.5}] -0.8 113.9 0.8

    # decoupling, six 30 x 30 um, vdd on the top plates; DC block, nine 30 x 30 um, block on the top plates
    buf_mim_array $array 3 2 $array_x $decap_y -1 5.6
    buf_mim_array $block_array 3 3 $array_x $block_y -1 5.2

    # back-termination under the DC block: upper heads to the block bar, lower heads to out
    set rt_y -114.1
    buf_place $termination XR20 $array_x $rt_y
    for {set bar 0} {$bar < 7} {incr bar} {
        set bx [expr {$array_x + ($bar - 3) * 6.21}]
        lay_via {via1 via2 via3} [expr {$bx - 2.5}] [expr {$rt_y + 1.0}] [expr {$bx + 2.5}] [expr {$rt_y + 2.5}]
        lay_via {via1 via2} [expr {$bx - 2.5}] [expr {$rt_y - 2.5}] [expr {$bx + 2.5}] [expr {$rt_y - 1.0}]
    }
    lay_paint m4 [expr {$array_x - 21.5}] [expr {$rt_y + 0.9}] [expr {$array_x + 21.5}] -108.6
    lay_paint m3 [expr {$array_x - 21.5}] [expr {$rt_y - 2.6}] $right [expr {$rt_y - 0.9}]

    # damper at sum: four bars turned upright, sum heads on the left, snub heads on the right into C3
    set damper_x 6.0
    set damper_y 14.5
    buf_place $damper XR10 $damper_x $damper_y 90
    buf_place $cap13 XC3 19.5 $damper_y
    lay_paint m1 [expr {$damper_x - 2.77}] -1.3 [expr {$damper_x - 0.725}] [expr {$damper_y + 12.0}]
    lay_via {via1 via2} [expr {$damper_x - 2.6}] -1.2 [expr {$damper_x - 0.9}] 1.2
    lay_via {via1 via2 via3} [expr {$damper_x + 0.9}] [expr {$damper_y - 11.5}] [expr {$damper_x + 2.6}] [expr {$damper_y + 11.5}]
    lay_paint m4 [expr {$damper_x + 0.8}] [expr {$damper_y - 6.0}] 14.0 [expr {$damper_y + 6.0}]

    # C3's bottom plate to the substrate ring's left side
    lay_paint m3 26.5 3.2 29.4 8.5
    lay_via {via1 via2} 28.2 3.5 29.0 6.0

    # sum: one m3 bar from the left edge over the damper's heads to M1's gate bar
    lay_paint m3 0.0 -1.5 [expr {$gate1_x + 0.4}] 1.5
    lay_via via2 [expr {$gate1_x - 0.25}] -1.2 [expr {$gate1_x + 0.25}] 1.2

    # current-source gate: R1 from vbuf, C2 to vss beside the decoupling
    set r1_x 164.0
    set r1_y -5.0
    buf_place $gate_resistor XR1 $r1_x $r1_y 90
    buf_place $cap30 XC2 173.0 26.0
    lay_via via1 [expr {$r1_x - 6.8}] [expr {$r1_y - 0.13}] [expr {$r1_x - 5.2}] [expr {$r1_y + 0.13}]
    lay_via via1 [expr {$r1_x + 5.2}] [expr {$r1_y - 0.13}] [expr {$r1_x + 6.8}] [expr {$r1_y + 0.13}]
    lay_paint m2 [expr {$gate2_x - 0.35}] [expr {$r1_y - 0.3}] [expr {$r1_x - 5.2}] [expr {$r1_y + 0.3}]
    lay_paint m2 [expr {$gate2_x - 0.35}] [expr {$r1_y - 0.3}] [expr {$gate2_x + 0.35}] 3.9
    lay_paint m2 [expr {$gate2_x - 0.35}] 2.0 161.0 3.9
    lay_via {via2 via3} 158.3 2.1 160.8 3.8
    lay_paint m4 158.2 2.0 161.0 12.0
    lay_paint m2 [expr {$r1_x + 5.2}] [expr {$r1_y - 0.3}] $right [expr {$r1_y + 0.3}]
    lay_paint m3 153.0 20.0 157.5 35.0

    # ports, and the inner nets by name
    buf_label sum m3 0.0 -1.5 1.0 1.5
    buf_label out m3 [expr {$right - 1.0}] [expr {$rt_y - 2.6}] $right [expr {$rt_y - 0.9}]
    buf_label vbuf m2 [expr {$right - 1.0}] [expr {$r1_y - 0.3}] $right [expr {$r1_y + 0.3}]
    buf_label vdd m4 34.5 3.0 36.5 8.6
    buf_label vss m3 150.0 4.0 152.0 6.0
    buf_label src m3 40.0 -8.0 42.0 -6.0 0
    buf_label block m4 [expr {$array_x - 1.0}] -108.1 [expr {$array_x + 1.0}] -106.6 0
    buf_label gate m2 159.0 2.0 160.0 3.9 0
    buf_label snub m4 10.0 [expr {$damper_y - 1.0}] 12.0 [expr {$damper_y + 1.0}] 0

    save buffer
    gds write $root/build/gds/buffer.gds
    cd $root
}

buf_buffer
quit -noprompt
