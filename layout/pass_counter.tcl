# device sizes as in the schematic (w l)
set size {
    MR1 {0.42 0.15}  MR2 {0.42 0.15}
    MS1 {0.42 1}     MS2 {0.42 1}     MS3 {0.42 1}     MS4 {0.42 1}
    MS5 {0.42 0.15}  MS6 {0.42 0.15}  MS7 {0.42 0.15}  MS8 {0.42 0.15}
    MS9 {0.42 0.15}  MS10 {0.42 0.15} MS11 {0.42 0.15} MS12 {0.42 0.15}
    MS13 {0.42 0.15} MS14 {0.42 0.15} MS15 {0.42 0.15}
    MC1 {0.42 1}     MC2 {0.42 1}     MC3 {0.42 1}     MC4 {0.42 1}
    MC5 {0.42 0.15}  MC6 {0.42 0.15}  MC7 {0.42 0.15}  MC8 {0.42 0.15}
    MC9 {0.42 0.15}  MC10 {0.42 0.15}
    MF1 {0.42 1}     MF2 {0.42 1}     MF3 {0.42 1}     MF4 {0.42 1}
    MF5 {0.42 0.15}  MF6 {0.42 0.15}  MF7 {0.42 0.15}  MF8 {0.42 0.15}
    MF9 {0.42 0.15}
    MO1 {0.42 0.15}  MO2 {0.42 0.15}
}

# cell outline
set width  17.5
set height 10.6
set rail   0.48

# rows: diffusion bottoms of the lower nfets, the upper nfets and the pfets
set y_a 0.9
set y_b 5.67
set y_p 9.1

# metal2 tracks between the nfet rows (t) and between the upper nfets and the pfets (u)
set t1 2.0
set t2 2.42
set t3 2.84
set t4 3.30
set t5 3.72
set t6 4.14
set t7 4.56
set t8 4.98
set u1 6.5
set u2 6.96
set u3 7.42
set u4 7.88
set u5 8.34

# device centres, lower nfet row: inverter, then sum, carry and flag latches with their resets
set lower {MR2 0.9 MS15 1.9 MS2 3.33 MS4 5.18 MC8 6.61 MC2 8.04 MC4 9.89 MF9 11.32 MF2 12.75 MF4 14.60 MO2 16.03}
# upper nfet row: pass gates and pull-down stacks
set upper {MS5 0.9 MS9 1.9 MS10 2.9 MS11 3.9 MS14 4.9 MS13 5.9 MS12 6.9 MS7 7.9
           MC9 9.0 MC5 10.0 MC6 11.0 MC7 12.0 MF8 13.0 MF7 14.0 MF6 15.0 MF5 16.0}
# pfet row
set top {MR1 0.9 MS6 1.93 MS1 3.36 MS3 5.21 MS8 6.64 MC10 7.88 MC1 9.31 MC3 11.16 MF1 13.2 MF3 15.05 MO1 16.48}

# vertical metal3 links between the two channels
set link {refresh_n 1.1 count_b 1.8 sum_old 2.5 sum 3.4 sum_n 5.1 sum_old_n 5.9
          carry 8.9 carry_old 9.6 carry_n 10.3 flag 13.4 flag_n 14.2 edge 17.0}
set vss_drop {4.4 12.5}

source [file join [file dirname [info script]] draw.tcl]

proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc m3link {x y0 y1} {
    via2 $x $y0
    via2 $x $y1
    rect metal3 [expr {$x-0.17}] [expr {$y0-0.17}] [expr {$x+0.17}] [expr {$y1+0.17}]
}

file delete -force pass_counter.mag
load pass_counter
snap internal
drc off

foreach {name x} $lower { set xa($name) $x }
foreach {name x} $upper { set xb($name) $x }
foreach {name x} $top   { set xp($name) $x }
set y_rail [expr {$height-$rail}]
set a_top [expr {$y_a+0.42}]
set b_top [expr {$y_b+0.42}]
set p_top [expr {$y_p+0.42}]

# rails, substrate taps and the vddp well
vss_rail $width $rail

rect metal1 0 $y_rail $width $height
rect nwell 0.1 [expr {$y_p-0.5}] [expr {$width-0.1}] $height
rect nsubdiff 0.3 $y_rail [expr {$width-0.3}] [expr {$y_rail+0.3}]
rect nsubdiffcont 0.45 [expr {$y_rail+0.065}] [expr {$width-0.45}] [expr {$y_rail+0.235}]
rect locali 0.35 [expr {$y_rail+0.03}] [expr {$width-0.35}] [expr {$y_rail+0.27}]
rect viali 0.5 [expr {$y_rail+0.065}] [expr {$width-0.5}] [expr {$y_rail+0.235}]

# lower nfets: gates up, sources down to vss, drains up on lanes
foreach {name x} $lower { fet $name n $x $y_a top }
proc drain_up {name side track} {
    global xa y_a
    via1 [lane $name $xa($name) $side $y_a [expr {$track+0.16}]] $track
}
vss_down MR2 right
drain_up MR2 left $t2
gate_up MR2 $t4

foreach {reset latch other} {MS15 MS2 MS4 MC8 MC2 MC4 MF9 MF2 MF4} {
    vss_down $reset left
    drain_up $reset right $t2
    gate_up $reset $t1
    lane $latch $xa($latch) left $y_a [expr {$t2+0.16}]
    vss_down $latch right
    gate_up $latch $t3
    vss_down $other left
    drain_up $other right $t3
    gate_up $other $t2
}

vss_down MO2 left
drain_up MO2 right $t2
gate_up MO2 $t3

# upper nfets: gates down, sources and drains up; neighbours on one node are strapped
foreach {name x} $upper { fet $name n $x $y_b bottom }
set gate_track {MS5 t4 MS9 t5 MS10 t6 MS11 t7 MS14 t8 MS13 t6 MS12 t5 MS7 t4
                MC9 t4 MC5 t5 MC6 t6 MC7 t7 MF8 t4 MF7 t7 MF6 t6 MF5 t5}
foreach {name tname} $gate_track {
    set x $xb($name)
    set y [set $tname]
    vline [expr {$x-0.13}] [expr {$x+0.13}] [expr {$y-0.16}] [expr {$y_b-0.2}]
    via1 $x $y
}
set strap {MS5 MS9 MS9 MS10 MS10 MS11 MS11 MS14 MS14 MS13 MS13 MS12 MS12 MS7
           MC5 MC6 MC6 MC7 MC7 MF8 MF8 MF7 MF7 MF6 MF6 MF5}
foreach {left right} $strap {
    set x0 [expr {[column $left $xb($left) right]-0.115}]
    set x1 [expr {[column $right $xb($right) left]+0.115}]
    rect metal1 $x0 $y_b $x1 $b_top
}
proc rise {x track} {
    global b_top
    vline [expr {$x-0.115}] [expr {$x+0.115}] [expr {$b_top-0.1}] [expr {$track+0.16}]
    via1 $x $track
}
rise [column MS5 $xb(MS5) left] $u2
rise [expr {($xb(MS5)+$xb(MS9))/2}] $u1
rise [column MS7 $xb(MS7) left] $u2
rise [column MS7 $xb(MS7) right] $u1
rise [column MC9 $xb(MC9) left] $u3
rise [column MC9 $xb(MC9) right] $u2
rise [column MC5 $xb(MC5) left] $u4
rise [column MF5 $xb(MF5) right] $u2

# vss of the stacks goes down to the rail on metal3
foreach x $vss_drop {
    set y [expr {$y_b+0.21}]
    via1 $x $y
    via2 $x $y
    via2 $x [expr {$rail/2}]
    via1 $x [expr {$rail/2}]
    rect metal3 [expr {$x-0.17}] [expr {$rail/2-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}

# pfets: gates down, sources up to vddp, drains down on lanes
foreach {name x} $top { fet $name p $x $y_p bottom }
proc gate_down {name track} {
    global xp y_p
    set x $xp($name)
    vline [expr {$x-0.13}] [expr {$x+0.13}] [expr {$track-0.16}] [expr {$y_p-0.205}]
    via1 $x $track
}
proc drain_down {name side track} {
    global xp p_top
    via1 [lane $name $xp($name) $side [expr {$track-0.16}] $p_top] $track
}
proc vddp_up {name side} {
    global xp p_top y_rail
    stub $name $xp($name) $side [expr {$p_top-0.1}] $y_rail
}

vddp_up MR1 right
drain_down MR1 left $u5
gate_down MR1 $u3

drain_down MS6 left $u2
drain_down MS6 right $u1
gate_down MS6 $u5
lane MS1 $xp(MS1) left $u1 $p_top
vddp_up MS1 right
gate_down MS1 $u2
vddp_up MS3 left
drain_down MS3 right $u2
gate_down MS3 $u1
lane MS8 $xp(MS8) left $u2 $p_top
drain_down MS8 right $u1
gate_down MS8 $u5

drain_down MC10 left $u3
drain_down MC10 right $u2
gate_down MC10 $u5
rect metal1 [expr {$xp(MC10)+0.29}] $y_p [expr {[column MC1 $xp(MC1) left]+0.115}] $p_top
vddp_up MC1 right
gate_down MC1 $u4
vddp_up MC3 left
drain_down MC3 right $u4
gate_down MC3 $u2

drain_down MF1 left $u1
vddp_up MF1 right
gate_down MF1 $u2
vddp_up MF3 left
drain_down MF3 right $u2
rect metal1 [expr {$xp(MF3)+0.85}] [expr {$u2-0.16}] [expr {[column MF5 $xb(MF5) right]+0.13}] [expr {$u2+0.16}]
gate_down MF3 $u1

vddp_up MO1 left
drain_down MO1 right $u1
gate_down MO1 $u2

# tracks between the nfet rows
track $t1 0 [expr {$xa(MF9)+0.16}]
track $t2 [expr {$xa(MR2)-0.6}] [dict get $link refresh_n]
track $t2 [expr {$xa(MS15)+0.26}] [expr {$xa(MS4)+0.16}]
track $t2 [expr {$xa(MC8)+0.26}] [expr {$xa(MC4)+0.16}]
track $t2 [expr {$xa(MF9)+0.26}] [expr {$xa(MF4)+0.16}]
track $t2 [expr {$xa(MO2)+0.26}] [dict get $link edge]
track $t3 [expr {$xa(MS2)-0.16}] [expr {$xa(MS4)+0.935}]
track $t3 [expr {$xa(MC2)-0.16}] [expr {$xa(MC4)+0.935}]
track $t3 [expr {$xa(MF2)-0.16}] [expr {$xa(MO2)+0.16}]
track $t4 0 [expr {$xb(MC9)+0.16}]
track $t4 [dict get $link carry_old] [expr {$xb(MF8)+0.16}]
track $t5 [expr {$xb(MS9)-0.16}] $width
track $t6 0 [expr {$xb(MF6)+0.16}]
track $t7 [dict get $link sum_old] [expr {$xb(MF7)+0.16}]
track $t8 [expr {$xb(MS14)-0.16}] [dict get $link sum_old_n]

# tracks between the upper nfets and the pfets
track $u1 [expr {($xb(MS5)+$xb(MS9))/2-0.16}] [expr {$xp(MS3)+0.16}]
track $u1 [dict get $link sum_old_n] [expr {[column MS7 $xb(MS7) right]+0.16}]
track $u1 [expr {$xp(MF1)-0.935}] [expr {$xp(MF3)+0.16}]
track $u1 [expr {$xp(MO1)+0.26}] $width
track $u2 [expr {[column MS5 $xb(MS5) left]-0.16}] [dict get $link sum_old]
track $u2 [expr {$xp(MS1)-0.16}] [expr {[column MS7 $xb(MS7) left]+0.16}]
track $u2 [expr {$xp(MC10)+0.26}] [expr {$xp(MC3)+0.16}]
track $u2 [expr {$xp(MF1)-0.16}] [expr {$xp(MO1)+0.16}]
track $u3 [expr {$xp(MR1)-0.16}] [dict get $link count_b]
track $u3 [expr {$xp(MC10)-0.58}] [dict get $link carry_old]
track $u4 [expr {$xp(MC1)-0.16}] [expr {$xp(MC3)+0.935}]
track $u5 [expr {$xp(MR1)-0.6}] [expr {$xp(MC10)+0.16}]

# links between the channels
set ends {refresh_n {t2 u5} count_b {t4 u3} sum_old {t7 u2} sum {t2 u1} sum_n {t3 u2}
          sum_old_n {t8 u1} carry {t2 u2} carry_old {t4 u3} carry_n {t3 u4}
          flag {t2 u1} flag_n {t3 u2} edge {t2 u1}}
foreach {net x} $link {
    lassign [dict get $ends $net] a b
    m3link $x [set $a] [set $b]
}

# pins
pin vss metal1 0 0 $width $rail
pin vddp metal1 0 $y_rail $width $height
pin frame_rst metal2 0 [expr {$t1-0.13}] 0.3 [expr {$t1+0.13}]
pin count_b metal2 0 [expr {$t4-0.13}] 0.3 [expr {$t4+0.13}]
pin e metal2 0 [expr {$t6-0.13}] 0.3 [expr {$t6+0.13}]
pin count metal2 [expr {$width-0.3}] [expr {$t5-0.13}] $width [expr {$t5+0.13}]
pin edge metal2 [expr {$width-0.3}] [expr {$u1-0.13}] $width [expr {$u1+0.13}]

finish pass_counter $width $height
