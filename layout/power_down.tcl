set cell power_down

# device sizes (w l), as in the schematic
set size(m1)   {4 0.5}
set size(m2)   {0.42 1}
set size(m7)   {0.42 0.15}
set size(m8)   {0.42 0.5}
set size(m9)   {0.42 0.5}
set size(m10)  {0.42 10}

# outline and rails
set width  18.6
set height 6.0
set rail   0.48
set vdd_y1 [expr {$height - 1.16}]

# lower row: m10, m9 and m7
set low_y  1.35
set m10_x0 0.4
set m9_x   11.9
set m7_x   13.6
set low_gate 0.83

# clamp row: m2 to m6 on hold, outputs to the left edge
set clamp_y     2.45
set clamp_x0    1.3
set clamp_pitch 2.0
set clamp_gate  2.95
set clamp_out   {vbp vcasp vbn vcas vreset}
set out_y       {3.35 3.95 4.55 2.05 1.45}

# header m1 turned a quarter, and m8 beside it
set m1_x  16.05
set m1_y  4.1
set m8_x  12.69
set pd_y  2.5

# drawing helpers, all in microns
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.165
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.165
    square via3 $x $y 0.16
}

proc poly_contact {x y} {
    square poly $x $y 0.165
    square polycont $x $y 0.085
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square mcon $x $y 0.085
    square metal1 $x $y 0.145
}

# contacted tap strip on metal1, 0.34 high
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "ptap"} {set contact psubdiffcont} else {set contact nsubdiffcont}
    rect $kind $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.215}]} {$x <= $x2 - 0.214} {set x [expr {$x + 0.34}]} {
        square $contact $x $y 0.085
    }
    for {set x [expr {$x1 + 0.215}]} {$x <= $x2 - 0.214} {set x [expr {$x + 0.36}]} {
        square mcon $x $y 0.085
    }
    rect metal1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# kit transistor centred on (x, y), gate contacts drawn by the caller
proc fet {kind wl x y {turn 0}} {
    lassign $wl w l
    box values 0 0 0 0
    set inst [magic::gencell_create sky130_fd_pr__${kind}_01v8 sky130 \
        [dict create w $w l $l nf 1 guard 0 topc 0 botc 0]]
    select clear
    select cell $inst
    if {$turn} {clockwise 90}
    lassign [select bbox] x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    move to [expr {round($x * 200) - ($x2 - $x1) / 2.0}] [expr {round($y * 200) - ($y2 - $y1) / 2.0}]
    select clear
    return $inst
}

# metal1 span of a source or drain, side -1 left or 1 right
proc terminal {x wl side} {
    set l [lindex $wl 1]
    set inner [expr {$x + $side * ($l / 2.0 + 0.03)}]
    set outer [expr {$x + $side * ($l / 2.0 + 0.26)}]
    if {$side < 0} {return [list $outer $inner]}
    return [list $inner $outer]
}

proc terminal_centre {x wl side} {
    lassign [terminal $x $wl $side] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}


file delete -force $cell.mag
load $cell
snap internal
drc off

# rails
set vdd_y2 [expr {$vdd_y1 + $rail}]
rect metal1 0 0 $width $rail
rect metal1 0 $vdd_y1 $width $vdd_y2
rect metal1 0 [expr {$height - $rail}] $width $height
tap_strip ptap 0.3 [expr {$width - 0.3}] 0.3

# m10 and m9 in series from vss to hold, m7 pulling edge low
lassign $size(m10) w10 l10
set m10_x [expr {$m10_x0 + $l10 / 2.0 + 0.29}]
fet nfet $size(m10) $m10_x $low_y
fet nfet $size(m9) $m9_x $low_y
fet nfet $size(m7) $m7_x $low_y
foreach x [list $m10_x $m9_x] {
    rect poly [expr {$x - 0.165}] $low_gate [expr {$x + 0.165}] [expr {$low_y - 0.26}]
    poly_contact $x $low_gate
    via1 $x $low_gate
}
set m7_gate [expr {$low_y + 0.5}]
rect poly [expr {$m7_x - 0.075}] [expr {$low_y + 0.26}] [expr {$m7_x + 0.075}] $m7_gate
poly_contact $m7_x $m7_gate
lassign [terminal $m10_x $size(m10) -1] s1 s2
rect metal1 $s1 [expr {$rail - 0.1}] $s2 $low_y
lassign [terminal $m7_x $size(m7) -1] s1 s2
rect metal1 $s1 [expr {$rail - 0.1}] $s2 $low_y
lassign [terminal $m10_x $size(m10) 1] a1 a2
lassign [terminal $m9_x $size(m9) -1] b1 b2
rect metal1 $a1 [expr {$low_y - 0.15}] $b2 [expr {$low_y + 0.15}]

# clamps m2 to m6, gates on the hold line above them
set clamp $size(m2)
lassign $clamp cw cl
set k 0
foreach net $clamp_out y $out_y {
    set x [expr {$clamp_x0 + $k * $clamp_pitch}]
    fet nfet $clamp $x $clamp_y
    rect poly [expr {$x - 0.165}] [expr {$clamp_y + $cw / 2.0 + 0.05}] [expr {$x + 0.165}] $clamp_gate
    poly_contact $x $clamp_gate
    lassign [terminal $x $clamp -1] s1 s2
    rect metal1 $s1 [expr {$rail - 0.1}] $s2 $clamp_y
    set d [terminal_centre $x $clamp 1]
    via1 $d $clamp_y
    rect metal2 [expr {$d - 0.16}] [expr {min($y, $clamp_y) - 0.1}] [expr {$d + 0.16}] [expr {max($y, $clamp_y)}]
    pin $net metal2 0 [expr {$y - 0.1}] $d [expr {$y + 0.1}]
    incr k
}
lassign [terminal $m9_x $size(m9) 1] h1 h2
rect metal1 [expr {$clamp_x0 - 0.145}] [expr {$clamp_gate - 0.15}] $h2 [expr {$clamp_gate + 0.15}]

# m8 pulls hold up, with its gate contact off to the source side so that the drain runs straight down
lassign $size(m8) w8 l8
fet pfet $size(m8) $m8_x $m1_y
set m8_gate [expr {$m1_y - $w8 / 2.0 - 0.44}]
set m8_pad [expr {$m8_x + 0.4}]
rect poly [expr {$m8_x - $l8 / 2.0}] [expr {$m8_gate - 0.165}] [expr {$m8_x + $l8 / 2.0}] [expr {$m1_y - $w8 / 2.0 - 0.05}]
rect poly $m8_x [expr {$m8_gate - 0.165}] [expr {$m8_pad + 0.165}] [expr {$m8_gate + 0.165}]
poly_contact $m8_pad $m8_gate
via1 $m8_pad $m8_gate
rect metal1 $h1 $low_y $h2 $m1_y
lassign [terminal $m8_x $size(m8) 1] s1 s2
rect metal1 $s1 $m1_y $s2 [expr {$vdd_y1 + 0.1}]

# pd_b along the bottom to m10, m9 and up to m8
pin pd_b metal2 0 [expr {$low_gate - 0.1}] [expr {$m8_pad + 0.1}] [expr {$low_gate + 0.1}]
rect metal2 [expr {$m8_pad - 0.1}] $low_gate [expr {$m8_pad + 0.1}] $m8_gate

# header m1, drain strip on metal2 straight up to vddp
lassign $size(m1) w1 l1
fet pfet $size(m1) $m1_x $m1_y 1
set m1_left [expr {$m1_x - $w1 / 2.0}]
set m1_right [expr {$m1_x + $w1 / 2.0}]
rect poly [expr {$m7_x - 0.165}] [expr {$m1_y - $l1 / 2.0}] [expr {$m1_left - 0.05}] [expr {$m1_y + $l1 / 2.0}]
poly_contact $m7_x $m1_y
rect metal1 $m1_left [expr {$m1_y + $l1 / 2.0 + 0.03}] $m1_right [expr {$vdd_y1 + 0.1}]
set drain_y [expr {$m1_y - $l1 / 2.0 - 0.16}]
rect metal1 $m1_left [expr {$drain_y - 0.16}] $m1_right [expr {$m1_y - $l1 / 2.0 - 0.03}]
rect metal2 $m1_left [expr {$drain_y - 0.16}] $m1_right $height
for {set x [expr {$m1_left + 0.25}]} {$x < $m1_right - 0.2} {set x [expr {$x + 0.5}]} {
    via1 $x $drain_y
    via1 $x [expr {$height - $rail / 2.0}]
}

# pd from m7 up to the header gate
rect metal1 [expr {$m7_x - 0.145}] $m7_gate [expr {$m7_x + 0.145}] $m1_y
via1 $m7_x $pd_y
pin pd metal2 $m7_x [expr {$pd_y - 0.1}] $width [expr {$pd_y + 0.1}]

# edge
set e [terminal_centre $m7_x $size(m7) 1]
via1 $e $low_y
pin edge metal2 $e [expr {$low_y - 0.1}] $width [expr {$low_y + 0.1}]

# vdd well and tap
set well_x1 [expr {$m8_x - $l8 / 2.0 - 0.47}]
set tap_y [expr {$vdd_y1 + 0.24}]
rect nwell $well_x1 [expr {$m1_y - $l1 / 2.0 - 0.47}] [expr {$m1_right + 0.31}] [expr {$tap_y + 0.35}]
tap_strip ntap [expr {$well_x1 + 0.22}] [expr {$m1_right + 0.09}] $tap_y

pin vss metal1 0 0 $width $rail
pin vdd metal1 0 $vdd_y1 $width $vdd_y2
pin vddp metal1 0 [expr {$height - $rail}] $width $height

# checks and output
select top cell
drc on
drc check
drc catchup
puts "drc errors: [drc list count total]"
writeall force
gds write $cell.gds
quit -noprompt
