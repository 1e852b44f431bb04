# device sizes as in the schematic (w l)
set size {
    M1  {4 0.5}
    M8  {0.42 0.5}   M9  {0.42 0.5}   M10 {0.42 10}
    M2  {0.42 1}     M3  {0.42 1}     M4  {0.42 1}     M5  {0.42 1}     M6  {0.42 1}
    M7  {0.42 0.15}
}

# cell outline and rails (vdd sits just under vddp)
set width  19.0
set height 5.7
set rail   0.48
set y_vdd  [expr {$height-2*$rail-0.16}]

# header M1 lies on its side, placed by its diffusion corner
set x_m1 0.85
set y_m1 3.23

# M8 in the well, M10 beside it and the lower nfet row, diffusion bottoms
set y_p 3.52
set y_b 3.6
set y_a 0.68

# device centres
set x_m8  6.15
set x_m10 12.54
set lower {M7 0.9 M9 7.92 M2 9.55 M3 11.45 M4 13.35 M5 15.25 M6 17.15}

# metal2 tracks, one over the lower row and three between the rows
set l0 1.0
set l1 1.78
set l2 2.40
set l3 2.88

# port stubs that leave their track near the edge
set y_high 3.5
set x_vss 18.6

source [file join [file dirname [info script]] draw.tcl]

file delete -force power_down.mag
load power_down
snap internal
drc off

foreach {name x} $lower { set xa($name) $x }
set y_vddp [expr {$height-$rail}]
set a_top [expr {$y_a+0.42}]
set b_top [expr {$y_b+0.42}]

# rails, substrate taps, and the vdd well with its tap under the vdd rail
rect metal1 0 0 $width $rail
rect psubdiff 0.3 0.13 [expr {$width-0.3}] 0.41
rect psubdiffcont 0.45 0.185 [expr {$width-0.45}] 0.355
rect locali 0.35 0.15 [expr {$width-0.35}] 0.39
rect viali 0.5 0.185 [expr {$width-0.5}] 0.355

rect metal1 0 $y_vddp $width $height
rect metal1 0 $y_vdd $width [expr {$y_vdd+$rail}]
set well_x1 [expr {$x_m8+0.72}]
rect nwell [expr {$x_m1-0.2}] [expr {$y_m1-0.18}] $well_x1 [expr {$y_vdd+0.52}]
# the tap stops short of the well edge so that its implant stays clear of M10's
set tap_x1 [expr {$x_m8+0.05}]
rect nsubdiff $x_m1 $y_vdd $tap_x1 [expr {$y_vdd+0.3}]
rect nsubdiffcont [expr {$x_m1+0.15}] [expr {$y_vdd+0.065}] [expr {$tap_x1-0.15}] [expr {$y_vdd+0.235}]
rect locali [expr {$x_m1+0.05}] [expr {$y_vdd+0.03}] [expr {$tap_x1-0.05}] [expr {$y_vdd+0.27}]
rect viali [expr {$x_m1+0.2}] [expr {$y_vdd+0.065}] [expr {$tap_x1-0.2}] [expr {$y_vdd+0.235}]

# header on its side with the gate contact to the right
lassign [dict get $size M1] header_w header_l
set m1_right [expr {$x_m1+$header_w}]
set m1_top [expr {$y_m1+$header_l+0.58}]
set m1_gate [expr {($y_m1+$m1_top)/2}]
box 0 0 0 0
set inst [magic::gencell_create sky130_fd_pr__pfet_01v8 sky130 \
    [dict create w $header_w l $header_l nf 1 guard 0 topc 1 botc 0]]
set def [instance list celldef $inst]
select cell $inst
delete
box 0 0 0 0
set inst [getcell $def 90 child 0 0 parent [expr {$x_m1+$header_w/2.0+0.18}]um ${m1_gate}um]
select cell $inst
identify M1
select clear

# source row onto vdd, drain row up to vddp on metal2
rect metal1 [expr {$x_m1+0.06}] [expr {$m1_top-0.29}] [expr {$m1_right-0.06}] $y_vdd
rect metal1 [expr {$x_m1+0.06}] [expr {$y_m1-0.05}] [expr {$m1_right-0.06}] [expr {$y_m1+0.29}]
rect metal2 $x_m1 [expr {$y_m1-0.03}] $m1_right $height
for {set x [expr {$x_m1+0.25}]} {$x < $m1_right-0.2} {set x [expr {$x+0.5}]} {
    via1 $x [expr {$y_m1+0.12}]
    via1 $x [expr {$y_vddp+0.24}]
}

# pd from the header gate down to its track
set x_pd [expr {$m1_right+0.32}]
vline [expr {$x_pd-0.13}] [expr {$x_pd+0.13}] [expr {$l1-0.16}] $m1_gate
via1 $x_pd $l1

# M8 and M10 with their gates on top, joined by one pd_b strip
fet M8 p $x_m8 $y_p top
lane M8 $x_m8 left $y_p $y_vdd
set x_hold [lane M8 $x_m8 right [expr {$l1-0.16}] [expr {$y_p+0.42}]]
via1 $x_hold $l1

fet M10 n $x_m10 $y_b top
set half10 [expr {[lindex [dict get $size M10] 1]/2.0+0.29}]
set m10_left [expr {$x_m10-$half10}]
set m10_right [expr {$x_m10+$half10}]
rect metal1 [expr {$x_m8-0.2}] [expr {$b_top+0.16}] [expr {$m10_left+0.5}] [expr {$b_top+0.39}]

# M10 source jogs right to a vss drop at the cell edge
rect metal1 [expr {$m10_right-0.29}] $y_b [expr {$x_vss+0.15}] $b_top
vline [expr {$x_vss-0.15}] [expr {$x_vss+0.15}] $rail $b_top

# lower row: gates up, sources down to vss
foreach {name x} $lower { fet $name n $x $y_a top }
proc drain_up {name track} {
    global xa y_a
    set x [lane $name $xa($name) right $y_a [expr {$track+0.16}]]
    via1 $x $track
    return $x
}

# edge clamp, its drain straight onto the edge stub
vss_down M7 right
gate_up M7 $l1
set x [lane M7 $xa(M7) left $y_a [expr {$l0-0.1+0.16}]]
via1 $x [expr {$l0-0.1}]

# hold delay: M9 source (mid) rises to the M10 drain, its gate to the pd_b strip
set x9 $xa(M9)
lane M9 $x9 left $y_a [expr {$y_b+0.1}]
vline [expr {$x9-0.13}] [expr {$x9+0.13}] [expr {$a_top+0.16}] [expr {$b_top+0.39}]
via1 $x9 $l2
set x_m9d [drain_up M9 $l1]

# bias pull-downs
foreach name {M2 M3 M4 M5 M6} {
    vss_down $name left
    gate_up $name $l1
}
set x_vbp    [drain_up M2 $l3]
set x_vcasp  [drain_up M3 $l0]
set x_vbn    [drain_up M4 $l2]
set x_vcas   [drain_up M5 $l3]
set x_vreset [drain_up M6 $l1]

# tracks
track [expr {$l0-0.1}] 0 [expr {$xa(M7)-0.25}]
track $l0 [expr {$x_vcasp-0.16}] $width
track $l1 0 [expr {$x_pd+0.16}]
track $l1 [expr {$x_hold-0.16}] [expr {$xa(M6)+0.16}]
track $l1 [expr {$x_vreset-0.16}] $width
track $l2 0 [expr {$x9+0.16}]
track $l2 [expr {$x_vbn-0.16}] $width
track $l3 0.3 [expr {$x_vbp+0.16}]
track $l3 [expr {$x_vcas-0.16}] [expr {$width-0.1}]
rect metal2 0.3 [expr {$l3-0.13}] 0.56 [expr {$y_high+0.13}]
rect metal2 0 [expr {$y_high-0.13}] 0.56 [expr {$y_high+0.13}]
rect metal2 [expr {$width-0.36}] [expr {$l3-0.13}] [expr {$width-0.1}] [expr {$y_high+0.13}]
rect metal2 [expr {$width-0.36}] [expr {$y_high-0.13}] $width [expr {$y_high+0.13}]

# pins
pin vss metal1 0 0 $width $rail
pin vdd metal1 0 $y_vdd $width [expr {$y_vdd+$rail}]
pin vddp metal1 0 $y_vddp $width $height
pin edge metal2 0 [expr {$l0-0.23}] 0.3 [expr {$l0+0.03}]
pin pd metal2 0 [expr {$l1-0.13}] 0.3 [expr {$l1+0.13}]
pin pd_b metal2 0 [expr {$l2-0.13}] 0.3 [expr {$l2+0.13}]
pin vbp metal2 0 [expr {$y_high-0.13}] 0.3 [expr {$y_high+0.13}]
pin vcasp metal2 [expr {$width-0.3}] [expr {$l0-0.13}] $width [expr {$l0+0.13}]
pin vreset metal2 [expr {$width-0.3}] [expr {$l1-0.13}] $width [expr {$l1+0.13}]
pin vbn metal2 [expr {$width-0.3}] [expr {$l2-0.13}] $width [expr {$l2+0.13}]
pin vcas metal2 [expr {$width-0.3}] [expr {$y_high-0.13}] $width [expr {$y_high+0.13}]

select top cell
box 0 0 ${width}um ${height}um
drc on
drc check
drc catchup
puts "drc total: [drc count total]"
writeall force
gds write power_down.gds
quit -noprompt
