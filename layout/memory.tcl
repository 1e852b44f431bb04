set cell memory

# device sizes (w l), as in the schematic
set size(m1)  {1 1}
set size(m2)  {1 0.5}
set size(m3)  {0.84 0.15}
set size(m4)  {0.42 0.17}
set size(m5)  {0.84 0.15}
set size(m6)  {0.42 0.15}
set size(m7)  {0.42 0.15}
set size(m8)  {0.5 0.15}
set size(m12) {0.42 0.5}
set size(m13) {1 1}
set size(inv) {0.42 0.5}
set mim_size  {4 4}

# outline and rails
set width  12.6
set height 14.0
set rail   0.48
set vdd_y1 [expr {$height - 1.16}]

# switch drivers along the bottom: six inverters in columns under a vdd strap
set drv_x0    1.1
set drv_pitch 1.4
set drv_ny    1.3
set drv_py    3.0
set drv_strap {3.62 4.1}

# gate lines, one metal1 track each, under a ground strap
set track(samp2_switch) 4.6
set track(samp2_dummy)  5.05
set track(boost)        5.5
set track(samp1_dummy)  5.95
set track(samp1_switch) 6.4
set sw_strap 6.9

# sampling switches, their dummies and the boost device in one row
set sw_x0    2.0
set sw_pitch 1.5
set sw_gate  7.55
set sw_yb    8.2
set bus      {9.2 9.44}

# how far a switch's g or h side runs on below the row, and the finger beside
# its gate contact; set so that switch and dummy couple equally to g and h in
# the extracted netlist
set trim     0.35
set foot     0.3

# storage pfets and their well tap
set st_x   2.75
set st_y   10.57
set st_tap 11.54
set x_y     10.8
set vcasp_y 11.5
set exit_x  9.9

# divider capacitor, lower left corner of the mirrored generator cell
set mim_x 1.2
set mim_y 9.4

# reset path
set m13_x 10.2
set m13_y 1.8
set m12_y 2.2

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
proc fet {kind wl x y {extra {}}} {
    lassign $wl w l
    box values 0 0 0 0
    set inst [magic::gencell_create sky130_fd_pr__${kind}_01v8 sky130 \
        [dict merge [dict create w $w l $l nf 1 guard 0 topc 0 botc 0] $extra]]
    select clear
    select cell $inst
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

# switch drivers
set inv $size(inv)
lassign $inv inv_w inv_l
set drv_in [expr {($drv_py + $drv_ny) / 2.0}]
set drv_out [expr {$drv_ny + $inv_w / 2.0 + 0.14}]
lassign $drv_strap strap_y1 strap_y2
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$drv_x0 + $k * $drv_pitch}]
    set column($k) $x
    fet pfet $inv $x $drv_py
    fet nfet $inv $x $drv_ny

    # shared gate and input contact on the source side
    rect poly [expr {$x - $inv_l / 2.0}] [expr {$drv_ny + $inv_w / 2.0 + 0.09}] \
        [expr {$x + $inv_l / 2.0}] [expr {$drv_py - $inv_w / 2.0 - 0.09}]
    rect poly [expr {$x - 0.715}] [expr {$drv_in - 0.165}] $x [expr {$drv_in + 0.165}]
    poly_contact [expr {$x - 0.55}] $drv_in

    lassign [terminal $x $inv 1] d1 d2
    rect metal1 $d1 [expr {$drv_ny - $inv_w / 2.0}] $d2 [expr {$drv_py + $inv_w / 2.0}]
    lassign [terminal $x $inv -1] s1 s2
    rect metal1 $s1 $drv_py $s2 [expr {$strap_y1 + 0.1}]
    rect metal1 $s1 [expr {$rail - 0.1}] $s2 $drv_ny

    # chain link from the previous stage
    if {$k != 0 && $k != 3} {
        lassign [terminal $column([expr {$k - 1}]) $inv 1] p1 p2
        rect metal1 $p1 [expr {$drv_in - 0.15}] [expr {$x - 0.405}] [expr {$drv_in + 0.15}]
    }
}
set drv_left [expr {$column(0) - $inv_l / 2.0 - 0.47}]
set drv_right [expr {$column(5) + $inv_l / 2.0 + 0.47}]
set drv_tap [expr {($strap_y1 + $strap_y2) / 2.0}]
rect nwell $drv_left [expr {$drv_py - $inv_w / 2.0 - 0.31}] $drv_right [expr {$drv_tap + 0.35}]
tap_strip ntap [expr {$drv_left + 0.22}] [expr {$drv_right - 0.22}] $drv_tap
rect metal1 0.2 $strap_y1 [expr {$drv_right + 0.08}] $strap_y2
rect metal1 0.2 $strap_y1 0.5 [expr {$vdd_y1 + 0.1}]

# ground strap between the gate lines and the switch row, down to m13's source
set last [expr {$sw_x0 + 5 * $sw_pitch}]
tap_strip ptap 1.0 [expr {$last + 0.8}] $sw_strap
set ground_x [expr {$last + 0.55}]
lassign [terminal $m13_x $size(m13) -1] s1 s2
set ground_y [expr {$m13_y + 0.6}]
rect metal1 [expr {$ground_x - 0.15}] [expr {$ground_y - 0.15}] [expr {$ground_x + 0.15}] $sw_strap
rect metal1 $s1 [expr {$ground_y - 0.15}] [expr {$ground_x + 0.15}] [expr {$ground_y + 0.15}]
rect metal1 $s1 $m13_y $s2 $ground_y

# switch row: g dummy, samp1 switch, h dummy, boost, h dummy, samp2 switch
set row {m6 m5 m7 m8 m4 m3}
set gate(m6) samp1_dummy
set gate(m5) samp1_switch
set gate(m7) samp1_dummy
set gate(m8) boost
set gate(m4) samp2_dummy
set gate(m3) samp2_switch
lassign $bus bus_y1 bus_y2
set bus_y [expr {($bus_y1 + $bus_y2) / 2.0}]
set i 0
foreach dev $row {
    lassign $size($dev) w l
    set x [expr {$sw_x0 + $i * $sw_pitch}]
    set pos($dev) $x
    # samp2's x side keeps to local interconnect: its metal1 beside the h side coupled x into h
    set extra [expr {$dev eq "m3" ? {viasrc 0} : {}}]
    fet nfet $size($dev) $x [expr {$sw_yb + $w / 2.0}] $extra
    rect poly [expr {$x - $l / 2.0}] $sw_gate [expr {$x + $l / 2.0}] [expr {$sw_yb - 0.05}]
    poly_contact $x $sw_gate
    foreach side {-1 1} {
        if {$dev eq "m3" && $side == 1} continue
        lassign [terminal $x $size($dev) $side] t1 t2
        rect metal1 $t1 $sw_yb $t2 $bus_y2
    }
    incr i
}
# a switch's g or h side runs on down beside its gate, which balances the
# dummy's two strips against the switch's one
foreach {dev side} {m5 -1 m5 1 m3 -1} {
    lassign [terminal $pos($dev) $size($dev) $side] t1 t2
    rect metal1 $t1 [expr {$sw_yb - $trim}] $t2 $sw_yb
    if {$side < 0} {
        set f1 [expr {$t1 - 0.165}]
    } else {
        set f1 [expr {$t2 - 0.035}]
    }
    rect metal1 $f1 [expr {$sw_yb - $trim - $foot}] [expr {$f1 + 0.2}] [expr {$sw_yb - $trim + 0.15}]
}

set g_right [lindex [terminal $pos(m5) $size(m5) -1] 1]
set h_left [lindex [terminal $pos(m5) $size(m5) 1] 0]
set h_right [lindex [terminal $pos(m3) $size(m3) -1] 1]
rect metal1 [lindex [terminal $pos(m6) $size(m6) -1] 0] $bus_y1 $g_right $bus_y2
rect metal1 $h_left $bus_y1 $h_right $bus_y2

# gate lines: metal1 tracks, metal2 risers
set source(samp1_switch) 1
set source(samp1_dummy)  2
set source(samp2_switch) 4
set source(samp2_dummy)  5
foreach net {samp1_dummy samp1_switch samp2_dummy samp2_switch} {
    set x [terminal_centre $column($source($net)) $inv 1]
    set y $track($net)
    via1 $x $drv_out
    rect metal2 [expr {$x - 0.1}] $drv_out [expr {$x + 0.1}] $y
    via1 $x $y
    set reach($net) [list $x $x]
}
set reach(boost) {0.9 0.9}
foreach dev $row {
    set net $gate($dev)
    set x $pos($dev)
    via1 $x $sw_gate
    rect metal2 [expr {$x - 0.1}] $track($net) [expr {$x + 0.1}] $sw_gate
    via1 $x $track($net)
    lappend reach($net) $x
}
foreach net [array names track] {
    set y $track($net)
    rect metal1 [tcl::mathfunc::min {*}$reach($net)] [expr {$y - 0.115}] \
        [tcl::mathfunc::max {*}$reach($net)] [expr {$y + 0.115}]
}

# storage pfets: m1 over the g end, cascode m2 beside it
set x1 $st_x
lassign $size(m1) w1 l1
lassign $size(m2) w2 l2
set x2 [expr {$x1 + $l1 / 2.0 + $l2 / 2.0 + 0.58 + 0.35}]
fet pfet $size(m1) $x1 $st_y
fet pfet $size(m2) $x2 $st_y
set gate_m1 [expr {$st_y - $w1 / 2.0 - 0.33}]
rect poly [expr {$x1 - 0.165}] $gate_m1 [expr {$x1 + 0.165}] [expr {$st_y - $w1 / 2.0 - 0.05}]
poly_contact $x1 $gate_m1
rect metal1 [expr {$x1 - 0.145}] $bus_y1 [expr {$x1 + 0.145}] $gate_m1
set gate_m2 [expr {$st_y + $w2 / 2.0 + 0.33}]
rect poly [expr {$x2 - 0.165}] [expr {$st_y + $w2 / 2.0 + 0.05}] [expr {$x2 + 0.165}] $gate_m2
poly_contact $x2 $gate_m2
lassign [terminal $x1 $size(m1) 1] a1 a2
lassign [terminal $x2 $size(m2) -1] b1 b2
rect metal1 $a1 [expr {$st_y - 0.15}] $b2 [expr {$st_y + 0.15}]

# vddp well and tap
rect nwell [expr {$x1 - $l1 / 2.0 - 0.47}] [expr {$st_y - $w1 / 2.0 - 0.31}] \
    [expr {$x2 + $l2 / 2.0 + 0.47}] [expr {$st_tap + 0.35}]
tap_strip ntap [expr {$x1 - 0.78}] [expr {$x1 + 0.78}] $st_tap
lassign [terminal $x1 $size(m1) -1] v1 v2
rect metal1 $v1 $st_y $v2 $st_tap

# x and vcasp leave on metal1 under the capacitor
lassign [terminal $x2 $size(m2) 1] o1 o2
rect metal1 $o1 [expr {$x_y - 0.15}] [expr {$exit_x + 0.16}] [expr {$x_y + 0.15}]
rect metal1 $x2 [expr {$vcasp_y - 0.1}] [expr {$exit_x + 0.16}] [expr {$vcasp_y + 0.1}]
rect metal1 [expr {$x2 - 0.145}] $gate_m2 [expr {$x2 + 0.145}] $vcasp_y
# vddp metal2 over the x track and the cascode drain, between x and the
# capacitor's plates and h's stack: x swings about 0.2 V between sampling and
# compare, and every 0.1 fF from x into g or h moved the held current by about
# 4 nA at 300 nA (design review R13)
set shield_x1 [expr {$o1 - 0.3}]
set shield_x2 [expr {$exit_x - 0.16 - 0.14}]
set shield_y1 [expr {$bus_y2 + 0.4}]
set shield_y2 [expr {$vcasp_y - 0.25}]
rect metal2 $shield_x1 $shield_y1 $shield_x2 $shield_y2
# and a metal1 guard on it between the x track and the switch row's h bus
set guard_y [expr {$shield_y1 + 0.16}]
rect metal1 [expr {$o2 + 0.2}] [expr {$guard_y - 0.15}] $shield_x2 [expr {$guard_y + 0.15}]
via1 [expr {$o2 + 0.4}] $guard_y
via1 [expr {$shield_x2 - 0.2}] $guard_y
set tie_x [expr {$x1 + 0.55}]
rect metal2 [expr {$tie_x - 0.16}] [expr {$shield_y2 - 0.2}] $shield_x1 $shield_y2
rect metal2 [expr {$tie_x - 0.16}] [expr {$shield_y2 - 0.2}] [expr {$tie_x + 0.16}] [expr {$st_tap + 0.16}]
via1 $tie_x $st_tap
via1 $exit_x $x_y
pin x metal2 $exit_x [expr {$x_y - 0.1}] $width [expr {$x_y + 0.1}]
via1 $exit_x $vcasp_y
pin vcasp metal2 $exit_x [expr {$vcasp_y - 0.1}] $width [expr {$vcasp_y + 0.1}]

# divider capacitor, mirrored so that its bottom plate strip lies over the g end
lassign $mim_size mw ml
box values 0 0 0 0
set mim [magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w $mw l $ml]]
select clear
select cell $mim
sideways
lassign [select bbox] c1 c2 c3 c4
box values $c1 $c2 $c3 $c4
move to [expr {round($mim_x * 200)}] [expr {round($mim_y * 200)}]
select clear
set cap_right [expr {$mim_x + ($c3 - $c1) / 200.0 - 0.2}]
set cap_bottom [expr {$mim_y + 0.2}]

set g_x $pos(m6)
set g_y $gate_m1
set h_x [expr {$cap_right + 1.38 + 0.3}]
# h's stack sits on the switch row's bus, clear of the x track
set h_y [expr {$bus_y1 + 0.16}]

# vddp from the tap up to the rail
set jumper [expr {$x1 - 0.4}]
via1 $jumper $st_tap
rect metal2 [expr {$jumper - 0.1}] $st_tap [expr {$jumper + 0.1}] [expr {$height - $rail / 2.0}]
via1 $jumper [expr {$height - $rail / 2.0}]

# g: bottom plate down to the bus
rect metal1 [expr {$g_x - 0.16}] $bus_y1 [expr {$g_x + 0.16}] $g_y
via1 $g_x $g_y
via2 $g_x $g_y

# h: top plate out to a stack clear of the capacitor
rect metal1 [expr {$h_x - 0.16}] $bus_y1 [expr {$h_x + 0.16}] $h_y
square metal3 $h_x $h_y 0.3
via3 $h_x $h_y
via2 $h_x $h_y
via1 $h_x $h_y
rect metal4 [expr {$cap_right - 0.6}] [expr {$h_y - 0.3}] [expr {$h_x + 0.3}] [expr {$h_y + 0.3}]
rect metal4 [expr {$cap_right - 0.6}] [expr {$h_y - 0.3}] [expr {$cap_right - 0.1}] [expr {$cap_bottom + 0.8}]

# reset path: m13 then m12 beside it, xs up to the switch row
lassign $size(m12) w12 l12
lassign $size(m13) w13 l13
set x12 [expr {$m13_x + $l13 / 2.0 + 0.29 + 0.3 + $l12 / 2.0 + 0.29}]
fet nfet $size(m13) $m13_x $m13_y
fet nfet $size(m12) $x12 $m12_y
set gate_m13 [expr {$m13_y - $w13 / 2.0 - 0.3}]
set gate_m12 [expr {$m12_y - $w12 / 2.0 - 0.29}]
rect poly [expr {$m13_x - 0.165}] $gate_m13 [expr {$m13_x + 0.165}] [expr {$m13_y - $w13 / 2.0 - 0.05}]
poly_contact $m13_x $gate_m13
rect poly [expr {$x12 - 0.165}] $gate_m12 [expr {$x12 + 0.165}] [expr {$m12_y - $w12 / 2.0 - 0.05}]
poly_contact $x12 $gate_m12
lassign [terminal $m13_x $size(m13) -1] s1 s2
rect metal1 $s1 [expr {$rail - 0.1}] $s2 $m13_y
lassign [terminal $m13_x $size(m13) 1] r1 r2
lassign [terminal $x12 $size(m12) -1] r3 r4
rect metal1 $r1 [expr {$m12_y - 0.21}] $r4 [expr {$m12_y + 0.09}]

set xs_low [terminal_centre $x12 $size(m12) 1]
set xs_row [expr {$sw_yb + 0.4}]
# x leaves the samp2 switch on local interconnect and rises 0.55 um to the
# right, away from the switch's h side (its via beside the gate put 0.08 fF
# between x and h)
set xs_contact [terminal_centre $pos(m3) $size(m3) 1]
set xs_top [expr {$xs_contact + 0.55}]
rect locali [expr {$xs_contact - 0.085}] [expr {$xs_row - 0.085}] [expr {$xs_top + 0.085}] [expr {$xs_row + 0.085}]
square mcon $xs_top $xs_row 0.085
via1 $xs_low $m12_y
via1 $xs_top $xs_row
rect metal2 [expr {$xs_low - 0.1}] $m12_y [expr {$xs_low + 0.1}] $xs_row
rect metal2 $xs_top [expr {$xs_row - 0.1}] $xs_low [expr {$xs_row + 0.1}]

# signal ports
set in1 [expr {$column(0) - 0.55}]
set in2 [expr {$column(3) - 0.55}]
via1 $in1 $drv_in
pin samp1 metal2 0 [expr {$drv_in - 0.1}] $in1 [expr {$drv_in + 0.1}]
set samp2_y 0.9
via1 $in2 $drv_in
rect metal2 [expr {$in2 - 0.1}] $samp2_y [expr {$in2 + 0.1}] $drv_in
pin samp2 metal2 0 [expr {$samp2_y - 0.1}] [expr {$in2 + 0.1}] [expr {$samp2_y + 0.1}]
via1 0.9 $track(boost)
pin boost metal2 0 [expr {$track(boost) - 0.1}] 0.9 [expr {$track(boost) + 0.1}]

via1 $x12 $gate_m12
pin mreset metal2 $x12 [expr {$gate_m12 - 0.1}] $width [expr {$gate_m12 + 0.1}]
via1 $m13_x $gate_m13
pin vreset metal2 $m13_x [expr {$gate_m13 - 0.1}] $width [expr {$gate_m13 + 0.1}]
pin xs metal2 $xs_low [expr {$xs_row - 0.1}] $width [expr {$xs_row + 0.1}]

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
