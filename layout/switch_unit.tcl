# outline
set cell_w 14.5
set cell_h 7.0
set rail_h 0.48

# rows and columns
set yn 1.2
set yp 5.38
set x0 0.3
set pitch 1.0

# device sizes (w l)
set size_tg {0.42 0.15}
set size_m1 {1 1}

# gate bars and the m3 jog between them
set bar_n [expr {$yn - 0.275}]
set bar_p [expr {$yp + 0.42 + 0.32}]
set y_jog 3.55
set y_low 0.24
set y_high [expr {$cell_h - 0.24}]

# one track per net through the middle
set tracks {
    nw 1.45  ne 2.05  se 2.65  sw 3.25
    out_low 3.85  out_high 4.45  in_low 5.05  in_high 5.65
    x 2.05  own 2.65  photo 3.25
}

# column order: gates sel0_b, sel0, sel1_b, sel1 on the nfets, each
# column with its left and right net
set columns {
    B out_low nw     E out_high ne    H in_low se     K in_high sw
    C out_low sw     F out_high se    I in_low ne     L in_high nw
    A own out_low    G x in_low       J x in_high     D own out_high
}

load switch_unit -silent
snap internal

# start from an empty cell when a previous run left one behind
box values -100um -100um 100um 100um
select area
delete

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one wire segment, centred on its path
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# pads stretched along the metal1 line: vertical on columns, flat on gate bars
proc via1 {x y {flat 0}} {
    set a [expr {$flat ? 0.16 : 0.13}]
    set b [expr {$flat ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect metal2 [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y 1
    via2 $x $y
}

# kit device placed by its diffusion corner (xl, yb), gate contact up or down
proc device {name type size xl yb dir} {
    lassign $size w l
    if {$type eq "nfet"} {
        set contacts {topc 1 botc 0}
        set shift 0.155
    } else {
        set contacts {topc 0 botc 1}
        set shift -0.18
    }
    box values 0 0 0 0
    set inst [magic::gencell_create sky130_fd_pr__${type}_01v8 sky130 \
        [dict create w $w l $l nf 1 guard 0 {*}$contacts]]
    set def [instance list celldef $inst]
    select cell $inst
    delete
    set x [expr {$xl + $l / 2.0 + 0.29}]
    set flip [expr {($type eq "nfet") == ($dir eq "down")}]
    set orient [expr {$flip ? "v" : "0"}]
    set y [expr {$yb + $w / 2.0 + ($flip ? -$shift : $shift)}]
    box values 0 0 0 0
    set inst [getcell $def $orient child 0 0 parent ${x}um ${y}um]
    select cell $inst
    identify $name
    select clear
}

proc col_x {i} {
    global x0 pitch
    expr {$x0 + ($i - 1) * $pitch}
}

# gate centre of column i
proc gate_x {i} {
    expr {[col_x $i] + 0.365}
}

# --- rails and taps
rect metal1 0 0 $cell_w $rail_h
rect metal1 0 [expr {$cell_h - $rail_h}] $cell_w $cell_h
set tap_end [expr {$cell_w - 0.3}]
rect psubdiff 0.3 0.13 $tap_end 0.41
rect locali 0.3 0.185 $tap_end 0.355
set top [expr {$cell_h - 0.6}]
rect nsubdiff 0.3 $top $tap_end [expr {$top + 0.34}]
rect locali 0.3 [expr {$top + 0.085}] $tap_end [expr {$top + 0.32}]
for {set x 0.45} {$x < $tap_end - 0.3} {set x [expr {$x + 0.36}]} {
    set x2 [expr {$x + 0.17}]
    rect psubdiffcont $x 0.185 $x2 0.355
    rect mcon $x 0.185 $x2 0.355
    rect nsubdiffcont $x [expr {$top + 0.085}] $x2 [expr {$top + 0.255}]
    rect mcon $x [expr {$top + 0.15}] $x2 [expr {$top + 0.32}]
}
rect nwell 0.1 [expr {$yp - 0.38}] [expr {$cell_w - 0.1}] [expr {$cell_h - 0.08}]

# --- transmission gates
set i 0
foreach {tg left right} $columns {
    incr i
    set xl [col_x $i]
    device XN$tg nfet $size_tg $xl $yn down
    device XP$tg pfet $size_tg $xl $yp up

    # source and drain lines from nfet to pfet
    foreach net [list $left $right] dx {0.145 0.585} {
        set x [expr {$xl + $dx}]
        rect metal1 [expr {$x - 0.115}] [expr {$yn + 0.3}] [expr {$x + 0.115}] [expr {$yp + 0.1}]
        via1 $x [dict get $tracks $net]
        lappend ends($net) $x
    }
}

# --- photo input device
set xm [col_x 13]
device XM1 nfet $size_m1 $xm $yn down
set own_x [expr {$xm + 0.145}]
set photo_x [expr {$xm + 1.435}]
rect metal1 [expr {$own_x - 0.115}] [expr {$yn + 0.9}] [expr {$own_x + 0.115}] 2.8
rect metal1 [expr {$photo_x - 0.115}] [expr {$yn + 0.9}] [expr {$photo_x + 0.115}] 3.4
via1 $own_x [dict get $tracks own]
via1 $photo_x [dict get $tracks photo]
lappend ends(own) $own_x
lappend ends(photo) $photo_x $cell_w
foreach net {nw ne se sw} {
    lappend ends($net) 0
}
lappend ends(x) $cell_w

# tracks; port stubs run to the cell edge
foreach {net y} $tracks {
    set x1 [tcl::mathfunc::min {*}$ends($net)]
    set x2 [tcl::mathfunc::max {*}$ends($net)]
    rect metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

# --- gate bars, joined in groups of the same select line
proc bars {first last y} {
    rect metal1 [expr {[gate_x $first] - 0.145}] [expr {$y - 0.115}] \
        [expr {[gate_x $last] + 0.145}] [expr {$y + 0.115}]
}
foreach {first last} {1 4 5 8 9 10 11 12} {
    bars $first $last $bar_n
    bars $first $last $bar_p
}

# --- select lines in metal3
set w3 0.3
set edge_l 0.4
set edge_r [expr {$cell_w - 0.4}]

# sel0_b: nfets 1-4, pfets 5-8, port on the left along the top
stack [gate_x 1] $bar_n
wire metal3 $w3 [gate_x 1] $bar_n [gate_x 1] $y_high
wire metal3 $w3 $edge_l $y_high [gate_x 5] $y_high
wire metal3 $w3 [gate_x 5] $y_high [gate_x 5] $bar_p
stack [gate_x 5] $bar_p
via2 $edge_l $y_high

# sel0: nfets 5-8, pfets 1-4, port on the left along the bottom
stack [gate_x 5] $bar_n
wire metal3 $w3 [gate_x 5] $y_low [gate_x 5] $y_jog
wire metal3 $w3 $edge_l $y_low [gate_x 5] $y_low
wire metal3 $w3 [gate_x 4] $y_jog [gate_x 5] $y_jog
wire metal3 $w3 [gate_x 4] $y_jog [gate_x 4] $bar_p
stack [gate_x 4] $bar_p
via2 $edge_l $y_low

# sel1: nfets 11-12, pfets 9-10, port on the right along the top
stack [gate_x 12] $bar_n
wire metal3 $w3 [gate_x 12] $bar_n [gate_x 12] $y_high
wire metal3 $w3 [gate_x 10] $y_high $edge_r $y_high
wire metal3 $w3 [gate_x 10] $y_high [gate_x 10] $bar_p
stack [gate_x 10] $bar_p
via2 $edge_r $y_high

# sel1_b: nfets 9-10, pfets 11-12, port on the right along the bottom
stack [gate_x 10] $bar_n
wire metal3 $w3 [gate_x 10] $y_low [gate_x 10] $y_jog
wire metal3 $w3 [gate_x 10] $y_low $edge_r $y_low
wire metal3 $w3 [gate_x 10] $y_jog [gate_x 11] $y_jog
wire metal3 $w3 [gate_x 11] $y_jog [gate_x 11] $bar_p
stack [gate_x 11] $bar_p
via2 $edge_r $y_low

foreach y [list $y_low $y_high] {
    rect metal2 0 [expr {$y - 0.07}] $edge_l [expr {$y + 0.07}]
    rect metal2 $edge_r [expr {$y - 0.07}] $cell_w [expr {$y + 0.07}]
}

# vcas on the gate of XM1
set vcas_x [expr {$xm + 0.79}]
via1 $vcas_x $bar_n 1
rect metal2 $vcas_x [expr {$bar_n - 0.07}] $cell_w [expr {$bar_n + 0.07}]

# --- pins
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
pin vss metal1 0 0 $cell_w $rail_h
pin vddp metal1 0 [expr {$cell_h - $rail_h}] $cell_w $cell_h
foreach net {nw ne se sw} {
    set y [dict get $tracks $net]
    pin $net metal2 0 [expr {$y - 0.07}] 0.3 [expr {$y + 0.07}]
}
foreach net {x photo} {
    set y [dict get $tracks $net]
    pin $net metal2 [expr {$cell_w - 0.3}] [expr {$y - 0.07}] $cell_w [expr {$y + 0.07}]
}
pin sel0 metal2 0 [expr {$y_low - 0.07}] 0.3 [expr {$y_low + 0.07}]
pin sel0_b metal2 0 [expr {$y_high - 0.07}] 0.3 [expr {$y_high + 0.07}]
pin sel1_b metal2 [expr {$cell_w - 0.3}] [expr {$y_low - 0.07}] $cell_w [expr {$y_low + 0.07}]
pin sel1 metal2 [expr {$cell_w - 0.3}] [expr {$y_high - 0.07}] $cell_w [expr {$y_high + 0.07}]
pin vcas metal2 [expr {$cell_w - 0.3}] [expr {$bar_n - 0.07}] $cell_w [expr {$bar_n + 0.07}]

select top cell
writeall force
gds write switch_unit.gds
quit -noprompt
