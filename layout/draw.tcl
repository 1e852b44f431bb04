# drawing primitives shared by the leaf scripts; each script keeps its own floorplan and routes

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc track {y x0 x1} {
    rect metal2 $x0 [expr {$y-0.13}] $x1 [expr {$y+0.13}]
}

proc vline {x0 x1 y0 y1} {
    rect metal1 $x0 $y0 $x1 $y1
}

# kit transistor with its diffusion centred on x and starting at y; gate contact on top or bottom
proc fet {name type x y gate} {
    global size
    lassign [dict get $size $name] w l
    if {$gate eq "top"} {set top 1; set bot 0} else {set top 0; set bot 1}
    if {$type eq "n"} {
        set half [expr {$l/2.0 + 0.29}]
        set below [expr {$top ? 0.13 : 0.44}]
    } else {
        set half [expr {$l/2.0 + 0.47}]
        set below [expr {$top ? 0.31 : 0.5}]
    }
    box [expr {$x-$half}]um [expr {$y-$below}]um [expr {$x-$half}]um [expr {$y-$below}]um
    set inst [magic::gencell_create sky130_fd_pr__${type}fet_01v8 sky130 \
        [dict create w $w l $l nf 1 guard 0 topc $top botc $bot]]
    select cell $inst
    identify $name
    select clear
}

# source/drain lane beside a transistor, clear of its gate contact
proc lane {name x side y0 y1} {
    global size
    set l [lindex [dict get $size $name] 1]
    set inner [expr {max($l/2.0 + 0.13, 0.29)}]
    set outer [expr {max($l/2.0 + 0.42, $inner + 0.26)}]
    if {$side eq "left"} {
        vline [expr {$x-$outer}] [expr {$x-$inner}] $y0 $y1
        return [expr {$x-($outer+$inner)/2}]
    }
    vline [expr {$x+$inner}] [expr {$x+$outer}] $y0 $y1
    return [expr {$x+($outer+$inner)/2}]
}

# source/drain contact column of a device
proc column {name x side} {
    global size
    set l [lindex [dict get $size $name] 1]
    set offset [expr {$l/2.0 + 0.145}]
    return [expr {$side eq "left" ? $x-$offset : $x+$offset}]
}

# contact column straight to a y beyond the diffusion
proc stub {name x side y0 y1} {
    set c [column $name $x $side]
    vline [expr {$c-0.115}] [expr {$c+0.115}] $y0 $y1
    return $c
}

proc gate_up {name track} {
    global xa a_top
    set x $xa($name)
    vline [expr {$x-0.13}] [expr {$x+0.13}] [expr {$a_top+0.16}] [expr {$track+0.16}]
    via1 $x $track
}

proc vss_down {name side} {
    global xa y_a rail
    stub $name $xa($name) $side $rail [expr {$y_a+0.1}]
}

# one wire segment, centred on its path
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# vss rail along the bottom with its substrate tap strip
proc vss_rail {width rail} {
    rect metal1 0 0 $width $rail
    rect psubdiff 0.3 0.13 [expr {$width-0.3}] 0.41
    rect psubdiffcont 0.45 0.185 [expr {$width-0.45}] 0.355
    rect locali 0.35 0.15 [expr {$width-0.35}] 0.39
    rect viali 0.5 0.185 [expr {$width-0.5}] 0.355
}

# run Magic's own check over the cell, then write it with its device subcells
proc finish {cell width height} {
    select top cell
    box 0 0 ${width}um ${height}um
    drc on
    drc check
    drc catchup
    puts "drc total: [drc count total]"
    writeall force
    gds write $cell.gds
    quit -noprompt
}
