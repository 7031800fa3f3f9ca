# drawing procedures that every layout script sources: boxes, paint, stacked vias, kit devices

proc lay_box {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc lay_paint {layer x1 y1 x2 y2} {
    lay_box $x1 $y1 $x2 $y2
    paint $layer
}

# stacked vias over one box, each metal 0.1 um beyond it
proc lay_via {vias x1 y1 x2 y2} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    foreach via $vias {
        foreach metal [dict get $metals $via] {
            lay_paint $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        }
    }
    foreach via $vias {
        lay_paint $via $x1 $y1 $x2 $y2
    }
}

# a kit device from its generator, saved in the working folder before it is placed
proc lay_device {device parameters} {
    set p [magic::gencell_defaults $device sky130 $parameters]
    set p [sky130::${device}_check $p]
    set name [magic::gencell_makecell sky130::$device {*}$p]
    load $name
    save $name
    return $name
}

# one ring of contacts over tap lines centred on the edges of a box, with metal 1 over it
proc lay_tap_ring {x1 y1 x2 y2 inside outside} {
    set lines [list \
        [list $x1 $y1 $x1 $y2 w] [list $x2 $y1 $x2 $y2 e] \
        [list $x1 $y1 $x2 $y1 s] [list $x1 $y2 $x2 $y2 n]]
    foreach line $lines {
        lassign $line a b c d side
        # contacts stop 0.3 um short of the corners, as the tap diffusion does
        if {$side in {w e}} {
            lay_paint mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        } else {
            lay_paint mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        }
        switch $side {
            w {lay_paint m1 [expr {$a - $outside}] $b [expr {$a + $inside}] $d}
            e {lay_paint m1 [expr {$a - $inside}] $b [expr {$a + $outside}] $d}
            s {lay_paint m1 $a [expr {$b - $outside}] $c [expr {$b + $inside}]}
            n {lay_paint m1 $a [expr {$b - $inside}] $c [expr {$b + $outside}]}
        }
    }
}

# substrate guard ring on a box, tied by its own contacts and metal 1
proc lay_substrate_ring {x1 y1 x2 y2} {
    lay_box $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
    lay_tap_ring $x1 $y1 $x2 $y2 0.6 0.6
}
