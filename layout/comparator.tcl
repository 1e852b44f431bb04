# device sizes as in the schematic (w l)
set size {
    MI1 {0.42 0.15}  MI2 {0.42 0.15}  MI3 {0.42 0.15}  MI4 {0.42 0.15}
    MS1 {0.42 0.5}   MS2 {0.42 0.5}
    M1  {1 1}        M2  {0.42 2}
    MP1 {0.42 0.15}  MP2 {1.26 0.15}  MP3 {0.42 0.15}  MP4 {1.26 0.15}  MP5 {0.42 1}
    MP6 {0.42 0.15}  MP7 {1.26 0.15}  MP8 {0.42 1}
    MF1 {2 0.25}     MF2 {4 0.18}     MF2B {4 0.18}
    M3A {1 1}        M3B {1 1}        M4  {0.42 3.5}
    M5  {0.42 0.5}   M6  {0.42 0.5}   MP9 {0.42 0.5}
    C1  {4 4}        C2  {2.2 2.2}    C3  {3 3}
    MB1 {1 0.5}      MB4 {0.42 2}
}

# cell outline
set width  21.6
set height 11.5
set rail   0.48

# row bottoms (diffusion) and routing tracks
set y_n1   0.9
set y_n2   3.85
set y_mf1  2.3
set y_p    7.6
set ch1 {cmp_en 2.10 cpre 2.76}
set band {r1 4.85 r2 5.31 r3 5.77 r4 6.23 r5 6.69}
set ch3 {cmp_en_b 9.70 cpre_b 10.16}

# device centres
set x_mf2 0.85
set x_mf2b 1.32
set x_mf1 2.9
set x_mi1 4.0
set x_ms  5.4
set x_mp1 6.8
set x_m2  8.5
set x_mp3 8.1
set x_mp5 9.75
set x_m1  8.25
set x_mp4 9.86
set x_mi3 11.35
set x_m4  14.35
set x_mp6 13.05
set x_mp8 14.7
set x_m3a 12.8
set x_m3b 14.65
set x_mp9 13.725
set y_mp9 9.0
set y_o2  9.3
set x_mp7 16.1
set x_m5  17.3
set x_mb  19.95

# capacitor plate corners (lower left)
set c1_at {5.5 7.1}
set c2_at {0.3 8.3}
set c3_at {13.45 0.6}
set y_g4via 4.15

source [file join [file dirname [info script]] draw.tcl]

proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# metal1 to a capacitor bottom plate, just outside its capm
proc plate_via {x y} {
    via1 $x $y
    via2 $x $y
}

proc mim {name at} {
    global size
    lassign [dict get $size $name] w l
    lassign $at x y
    box ${x}um ${y}um ${x}um ${y}um
    set inst [magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w $w l $l]]
    select cell $inst
    identify $name
    select clear
}

file delete -force comparator.mag
load comparator
snap internal
drc off

set r1 [dict get $band r1]
set r2 [dict get $band r2]
set r3 [dict get $band r3]
set r4 [dict get $band r4]
set r5 [dict get $band r5]
set t_en  [dict get $ch1 cmp_en]
set t_pre [dict get $ch1 cpre]
set t_enb [dict get $ch3 cmp_en_b]
set t_preb [dict get $ch3 cpre_b]
set w042 0.42

# rails, substrate taps and the vddp well
rect metal1 0 0 $width $rail
rect psubdiff 2.4 0.13 [expr {$width-0.3}] 0.41
rect psubdiffcont 2.55 0.185 [expr {$width-0.45}] 0.355
rect locali 2.45 0.15 [expr {$width-0.35}] 0.39
rect viali 2.6 0.185 [expr {$width-0.5}] 0.355

set y_rail [expr {$height-$rail}]
rect metal1 0 $y_rail $width $height
rect nwell 3.455 [expr {$y_p-0.5}] [expr {$width-0.33}] $height
rect nsubdiff 3.7 [expr {$height-0.48}] [expr {$width-0.6}] [expr {$height-0.18}]
rect nsubdiffcont 3.85 [expr {$height-0.415}] [expr {$width-0.75}] [expr {$height-0.245}]
rect locali 3.75 [expr {$height-0.45}] [expr {$width-0.65}] [expr {$height-0.21}]
rect viali 3.9 [expr {$height-0.415}] [expr {$width-0.8}] [expr {$height-0.245}]

# clamp: MF2 and MF2B share their vss column, in a well of their own tied to in
fet MF2 p $x_mf2 $y_n1 top
fet MF2B p $x_mf2b $y_n1 top
fet MF1 n $x_mf1 $y_mf1 top
set mf2_top [expr {$y_n1+4}]
set x_vss [expr {($x_mf2+$x_mf2b)/2}]
rect nwell 0.25 [expr {$y_n1-0.31}] 1.9 6.62
rect nsubdiff 0.43 6.1 1.72 6.44
rect nsubdiffcont 0.56 6.185 1.6 6.355
rect locali 0.47 6.15 1.69 6.39
rect viali 0.56 6.185 1.6 6.355
rect metal1 0.3 6.12 1.87 6.42
set x [lane MF2 $x_mf2 left $y_n1 6.2]
via1 $x $r2
set x [lane MF2B $x_mf2b right $y_n1 6.2]
via1 $x $r2
vline [expr {$x_vss-0.115}] [expr {$x_vss+0.115}] $rail [expr {$y_n1+0.1}]
# the two gate contacts sit closer than poly spacing, so they are drawn as one
rect poly [expr {$x_mf2-0.165}] [expr {$mf2_top+0.155}] [expr {$x_mf2b+0.165}] [expr {$mf2_top+0.485}]
rect locali [expr {$x_mf2-0.165}] [expr {$mf2_top+0.235}] [expr {$x_mf2b+0.165}] [expr {$mf2_top+0.405}]
rect metal1 [expr {$x_mf2-0.145}] [expr {$mf2_top+0.205}] [expr {$x_mf2b+0.145}] [expr {$mf2_top+0.435}]
vline [expr {$x_vss-0.13}] [expr {$x_vss+0.13}] [expr {$mf2_top+0.16}] [expr {$r3+0.16}]
via1 $x_vss $r3
set x [lane MF1 $x_mf1 left $y_mf1 [expr {$r2+0.16}]]
via1 $x $r2
lane MF1 $x_mf1 right $y_mf1 $y_rail
set mf1_top [expr {$y_mf1+2}]
vline 2.77 3.03 [expr {$mf1_top+0.16}] [expr {$r3+0.16}]
via1 $x_mf1 $r3

# cmp_en inverter column
fet MI2 n $x_mi1 $y_n1 top
fet MI1 p $x_mi1 $y_p bottom
vline [expr {$x_mi1-0.335}] [expr {$x_mi1-0.105}] $rail $y_n1
vline [expr {$x_mi1-0.335}] [expr {$x_mi1-0.105}] $y_p $y_rail
lane MI2 $x_mi1 right $y_n1 [expr {$y_p+$w042}]
vline [expr {$x_mi1+0.105}] [expr {$x_mi1+0.335}] $y_p [expr {$t_enb+0.16}]
via1 [expr {$x_mi1+0.22}] $t_enb
vline [expr {$x_mi1-0.13}] [expr {$x_mi1+0.13}] [expr {$y_n1+0.58}] [expr {$y_p-0.205}]
via1 $x_mi1 $t_en

# input switch
fet MS1 n $x_ms $y_n2 bottom
fet MS2 p $x_ms $y_p top
set x [lane MS1 $x_ms left $y_n2 [expr {$y_p+$w042}]]
via1 $x $r1
set x [lane MS1 $x_ms right $y_n2 [expr {$y_p+$w042}]]
via1 $x $r2
vline [expr {$x_ms-0.13}] [expr {$x_ms+0.13}] $t_en [expr {$y_n2-0.16}]
via1 $x_ms $t_en
vline [expr {$x_ms-0.13}] [expr {$x_ms+0.13}] [expr {$y_p+$w042+0.205}] [expr {$t_enb+0.16}]
via1 $x_ms $t_enb

# preset of in and o1
fet MP1 n $x_mp1 $y_n2 bottom
fet MP2 p $x_mp1 $y_p top
set x [lane MP1 $x_mp1 left $y_n2 [expr {$y_p+1.26}]]
via1 $x $r2
set x [lane MP1 $x_mp1 right $y_n2 [expr {$y_p+1.26}]]
via1 $x $r5
vline [expr {$x_mp1-0.13}] [expr {$x_mp1+0.13}] [expr {$t_pre-0.16}] [expr {$y_n2-0.16}]
via1 $x_mp1 $t_pre
vline [expr {$x_mp1-0.13}] [expr {$x_mp1+0.13}] [expr {$y_p+1.26+0.205}] [expr {$t_preb+0.16}]

# first stage
fet M2 n $x_m2 $y_n1 top
fet M1 p $x_m1 $y_p bottom
vline [expr {$x_m2+1.03}] [expr {$x_m2+1.26}] $rail $y_n1
vline 7.09 [expr {$x_m2-1.13}] $y_n1 $y_n2
vline [expr {$x_m1-0.76}] [expr {$x_m1-0.53}] $y_p $y_rail
set x [lane M1 $x_m1 right [expr {$r5-0.16}] [expr {$y_p+0.3}]]
via1 $x $r5
vline 7.95 8.25 [expr {$r2-0.16}] [expr {$y_p-0.205}]
via1 8.1 $r2

# g2 preset and bias
fet MP3 n $x_mp3 $y_n2 bottom
fet MP5 n $x_mp5 $y_n2 bottom
fet MP4 p $x_mp4 $y_p top
# vbc takes the side next to the M2 drain, so that g2 keeps clear of o1
set x [lane MP3 $x_mp3 left $y_n2 [expr {$r1+0.16}]]
via1 $x $r1
set x [lane MP3 $x_mp3 right [expr {$y_n1+0.58}] [expr {$r3+0.16}]]
via1 $x $r3
vline [expr {$x_mp3-0.13}] [expr {$x_mp3+0.13}] [expr {$t_pre-0.16}] [expr {$y_n2-0.16}]
via1 $x_mp3 $t_pre
set x [lane MP5 $x_mp5 left $y_n2 [expr {$r1+0.16}]]
via1 $x $r1
rect metal1 [expr {$x_mp5-0.92}] [expr {$y_n2-0.39}] [expr {$x_mp5-0.4}] $y_n2
lane MP5 $x_mp5 right $y_n2 7.3
rect metal1 [expr {$x_mp4+0.29}] 4.27 [expr {$x_mp5+0.92}] 7.3
lane MP4 $x_mp4 right 7.3 [expr {$y_p+1.26}]
via1 [expr {$x_mp5+0.775}] $r3
set x [lane MP4 $x_mp4 left $r1 [expr {$y_p+1.26}]]
via1 $x $r1
vline [expr {$x_mp4-0.13}] [expr {$x_mp4+0.13}] [expr {$y_p+1.26+0.205}] [expr {$t_preb+0.16}]

# cpre inverter column
fet MI4 n $x_mi3 $y_n1 top
fet MI3 p $x_mi3 $y_p bottom
vline [expr {$x_mi3-0.335}] [expr {$x_mi3-0.105}] $rail $y_n1
vline [expr {$x_mi3-0.335}] [expr {$x_mi3-0.105}] $y_p $y_rail
lane MI4 $x_mi3 right $y_n1 [expr {$y_p+$w042}]
vline [expr {$x_mi3+0.105}] [expr {$x_mi3+0.335}] $y_p [expr {$t_preb+0.16}]
via1 [expr {$x_mi3+0.22}] $t_preb
vline [expr {$x_mi3-0.13}] [expr {$x_mi3+0.13}] [expr {$y_n1+0.58}] [expr {$y_p-0.205}]
via1 $x_mi3 $t_pre

# second stage, M3A and M3B side by side
fet M4 n $x_m4 $y_n1 top
fet M3A p $x_m3a $y_p bottom
fet M3B p $x_m3b $y_p bottom
# M4's drain strap stays left of MP6's lane
vline [expr {$x_m4+1.78}] [expr {$x_m4+2.01}] $rail $y_n1
rect metal1 12.05 $y_n1 [expr {$x_m4-1.78}] [expr {$y_n1+0.3}]
vline 12.05 12.34 $y_n1 [expr {$r4+0.16}]
via1 12.195 $r4
vline [expr {$x_m3a-0.76}] [expr {$x_m3a-0.53}] $y_p $y_rail
vline [expr {$x_m3b+0.53}] [expr {$x_m3b+0.76}] $y_p $y_rail
rect metal1 [expr {$x_m3a+0.53}] $y_p [expr {$x_m3b-0.53}] [expr {$y_p+1}]
vline 13.42 14.03 [expr {$r4-0.16}] [expr {$y_p+0.2}]
via1 13.725 $r4
vline 12.92 13.18 [expr {$r5-0.16}] [expr {$y_p-0.205}]
via1 13.05 $r5
vline 14.55 14.81 [expr {$r5-0.16}] [expr {$y_p-0.205}]
via1 14.68 $r5

# o2 reset, above the M3A/M3B drain strap
fet MP9 p $x_mp9 $y_mp9 top
rect metal1 [expr {$x_mp9-0.51}] [expr {$y_p+0.9}] [expr {$x_mp9-0.28}] [expr {$y_mp9+0.3}]
lane MP9 $x_mp9 right $y_mp9 $y_rail
via1 [expr {$x_mp9-0.395}] $y_o2
vline [expr {$x_mp9-0.13}] [expr {$x_mp9+0.13}] [expr {$y_mp9+0.42+0.205}] [expr {$t_preb+0.16}]
via1 $x_mp9 $t_preb

# g4 preset and bias
fet MP6 n $x_mp6 $y_n2 bottom
fet MP8 n $x_mp8 $y_n2 bottom
fet MP7 p $x_mp7 $y_p top
# likewise vbc next to the M4 drain; g4 drops straight into the C3 bottom plate
set x [lane MP6 $x_mp6 left $y_n2 [expr {$r1+0.16}]]
via1 $x $r1
set x [lane MP6 $x_mp6 right [expr {$y_n1+0.58}] [expr {$y_n2+$w042}]]
plate_via $x $y_g4via
# a narrower pad leaves a metal3 notch at the capm corner
rect metal3 [expr {$x-0.25}] [expr {$y_g4via-0.25}] [expr {$x+0.7}] [expr {$y_g4via+0.25}]
vline [expr {$x_mp6-0.13}] [expr {$x_mp6+0.13}] [expr {$t_pre-0.16}] [expr {$y_n2-0.16}]
via1 $x_mp6 $t_pre
set x [lane MP8 $x_mp8 left $y_n2 [expr {$r1+0.16}]]
via1 $x $r1
rect metal1 [expr {$x_mp8-0.92}] [expr {$y_n2-0.39}] [expr {$x_mp8-0.4}] $y_n2
lane MP8 $x_mp8 right $y_n2 7.3
rect metal1 [expr {$x_mp8+0.63}] 7.04 [expr {$x_mp7-0.29}] 7.3
lane MP7 $x_mp7 left 7.3 [expr {$y_p+1.26}]
plate_via [expr {$x_mp8+0.87}] $y_g4via
set x [lane MP7 $x_mp7 right $r1 [expr {$y_p+1.26}]]
via1 $x $r1
vline [expr {$x_mp7-0.13}] [expr {$x_mp7+0.13}] [expr {$y_p+1.26+0.205}] [expr {$t_preb+0.16}]
via1 $x_mp7 $t_preb

# output inverter column
fet M6 n $x_m5 $y_n1 top
fet M5 p $x_m5 $y_p bottom
vline [expr {$x_m5-0.51}] [expr {$x_m5-0.28}] $rail $y_n1
vline [expr {$x_m5-0.51}] [expr {$x_m5-0.28}] $y_p $y_rail
lane M6 $x_m5 right $y_n1 [expr {$y_p+$w042}]
via1 [expr {$x_m5+0.525}] $r5
vline [expr {$x_m5-0.13}] [expr {$x_m5+0.13}] [expr {$y_n1+0.58}] [expr {$y_o2+0.16}]
via1 $x_m5 $y_o2

# bias leg of the presets: MB1 from vbp into the MB4 diode, both on vbc
fet MB4 n $x_mb $y_n1 top
fet MB1 p $x_mb $y_p bottom
stub MB4 $x_mb right $rail [expr {$y_n1+0.1}]
set x [stub MB4 $x_mb left $y_n1 [expr {$r1+0.16}]]
via1 $x $r1
rect metal1 [expr {$x-0.115}] [expr {$y_n1+0.58}] [expr {$x_mb+0.13}] [expr {$y_n1+0.84}]
vline [expr {$x_mb-0.13}] [expr {$x_mb+0.13}] [expr {$y_n1+0.58}] [expr {$y_n1+0.84}]
stub MB1 $x_mb right [expr {$y_p+0.1}] $y_rail
# the drain drops clear of the gate contact
set x [column MB1 $x_mb left]
rect metal1 [expr {$x-0.505}] [expr {$y_p+0.5}] [expr {$x+0.115}] [expr {$y_p+0.8}]
vline [expr {$x-0.505}] [expr {$x-0.275}] [expr {$r1-0.16}] [expr {$y_p+0.8}]
rect metal1 [expr {[column MB4 $x_mb left]-0.115}] [expr {$r1-0.16}] [expr {$x+0.115}] [expr {$r1+0.16}]
vline [expr {$x_mb-0.13}] [expr {$x_mb+0.13}] [expr {$r3-0.16}] [expr {$y_p-0.205}]
via1 $x_mb $r3
track $r3 [expr {$x_mb-0.16}] $width

# routing tracks
# o2 reaches the output inverter above MP7, so that it never crosses a g4 wire
track $y_o2 [expr {$x_mp9-0.555}] [expr {$x_m5+0.16}]
track $t_en 0 5.6
track $t_pre 0 13.25
track $r1 0 5.15
track $r1 7.45 [expr {$x_mb+1.3}]
track $r2 0 8.3
track $r3 0 3.2
track $r3 8.35 10.7
track $r4 11.95 14.0
track $r5 0 14.85
track $r5 17.55 $width
track $t_enb 4.0 5.6

# cpre_b crosses under C1, whose bottom plate is g2, on metal1 to keep that coupling down,
# and hops over the M1 and MI3 vddp lanes on metal2
set hop1 [expr {$x_m1-1.05}]
set hop2 [expr {$x_m1-0.25}]
set hop3 [expr {$x_mi3-0.63}]
rect metal1 [expr {$x_mp1-0.13}] [expr {$t_preb-0.07}] $hop1 [expr {$t_preb+0.07}]
rect metal1 $hop2 [expr {$t_preb-0.07}] $hop3 [expr {$t_preb+0.07}]
via1 $hop1 $t_preb
via1 $hop2 $t_preb
via1 $hop3 $t_preb
track $t_preb [expr {$hop1-0.16}] [expr {$hop2+0.16}]
track $t_preb [expr {$hop3-0.16}] 16.3

# capacitors over the transistors
mim C1 $c1_at
mim C2 $c2_at
mim C3 $c3_at

# C1 top (in) onto the C2 bottom strip, C2 bottom tab to the in track
rect metal4 4.0 9.3 6.2 9.8
rect metal3 3.4 5.06 3.9 8.4
via2 3.65 $r2
# C2 top (fg) down to an island on the fg track
rect metal4 0.7 5.52 1.2 8.9
rect metal3 0.7 5.52 1.2 6.55
via3 0.95 6.3
via2 0.95 $r3
# C1 bottom (g2) tab
rect metal3 9.6 5.52 10.1 7.3
via2 9.85 $r3
# C3 top (o1) up to an island on the o1 track
rect metal4 13.95 3.5 14.45 6.94
rect metal3 13.95 6.1 14.45 6.94
via3 14.2 6.35
via2 14.2 $r5

# o1 drains and track under the C1 bottom plate, screened by a vddp sheet
rect metal2 6.75 6.96 9.4 9.0
rect metal2 5.5 6.96 11.36 7.4
via1 [expr {$x_m1-0.645}] 9.1

# o2 gate line under the C3 bottom plate, screened by a vss strip
rect metal2 [expr {$x_m5-0.35}] 0.08 [expr {$x_m5+0.35}] 4.1
via1 $x_m5 0.24

# pins
pin vss metal1 0 0 $width $rail
pin vddp metal1 0 $y_rail $width $height
pin x metal2 0 [expr {$r1-0.13}] 0.3 [expr {$r1+0.13}]
pin fg metal2 0 [expr {$r3-0.13}] 0.3 [expr {$r3+0.13}]
pin o1 metal2 0 [expr {$r5-0.13}] 0.3 [expr {$r5+0.13}]
pin cmp_en metal2 0 [expr {$t_en-0.13}] 0.3 [expr {$t_en+0.13}]
pin cpre metal2 0 [expr {$t_pre-0.13}] 0.3 [expr {$t_pre+0.13}]
pin in metal2 0 [expr {$r2-0.13}] 0.3 [expr {$r2+0.13}]
pin vbp metal2 [expr {$width-0.3}] [expr {$r3-0.13}] $width [expr {$r3+0.13}]
pin e metal2 [expr {$width-0.3}] [expr {$r5-0.13}] $width [expr {$r5+0.13}]

finish comparator $width $height
