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
