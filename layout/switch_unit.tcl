# outline
set cell_w 18.7
set rail_h 0.48

# rows and columns
set yn 1.55
set yp 5.85
set cell_h 7.85
set x0 0.8
set pitch 1.25

# the two gaps between unrelated nets are widened instead of shielded
set wide_gaps {4 10}
set wide_extra 0.3

# device sizes (w l)
set size_tg {0.42 0.15}
set size_m1 {1 1}

# gate pads, the lower and upper gate bars, and the port runs
set bar_n [expr {$yn - 0.275}]
set bar_p [expr {$yp + 0.42 + 0.32}]
set bar_low [expr {$bar_n - 0.5}]
set bar_high [expr {$bar_p + 0.5}]
set y_low 0.24
set y_high [expr {$cell_h - 0.24}]

# one metal2 track per net, several nets to a row where they do not overlap.
# Capacitance on these nets slows the stored current at low input, so long
# parallel runs of unrelated nets are shielded and no other run is.
set row_y0 2.3
set row_pitch 0.7
set rows 5
set track_rows {
    nw 0  out_low 0
    ne 1  out_high 1
    se 2  x 2
    sw 3  in_low 3  own 3  photo 3
    in_high 4
}
set tracks {}
foreach {net row} $track_rows {
    dict set tracks $net [expr {$row_y0 + $row * $row_pitch}]
}

# columns: nfet gate, left net, right net; the pfet gate is the complement.
# Each ring of four switches runs as a chain, so neighbouring columns share a
# net and need no shield between them.
set columns {
    L sel0   in_high nw      B sel0_b nw out_low
    C sel0   out_low sw      K sel0_b sw in_high
    I sel0   in_low ne       E sel0_b ne out_high
    F sel0   out_high se     H sel0_b se in_low
    G sel1_b in_low x        J sel1   x in_high
    D sel1   out_high own    A sel1_b own out_low
}
set complement {sel0 sel0_b sel0_b sel0 sel1 sel1_b sel1_b sel1}

load switch_unit -silent
snap internal

# start from an empty cell when a previous run left one behind
box values -100um -100um 100um 100um
select area
delete

source [file join [file dirname [info script]] draw.tcl]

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

# local interconnect up to metal2
proc drop {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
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
    global x0 pitch wide_gaps wide_extra
    set x [expr {$x0 + ($i - 1) * $pitch}]
    foreach gap $wide_gaps {
        if {$gap < $i} {
            set x [expr {$x + $wide_extra}]
        }
    }
    return $x
}

# gate centre of column i
proc gate_x {i} {
    expr {[col_x $i] + 0.365}
}

proc line {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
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
# two neighbouring sources of the same net share one line in the middle of
# the gap, which keeps it clear of the other net in each column
foreach {tg sel left right} $columns {
    lappend nets_at $left $right
}
lappend nets_at own photo
set i 0
foreach {tg sel left right} $columns {
    incr i
    set xl [col_x $i]
    device XN$tg nfet $size_tg $xl $yn down
    device XP$tg pfet $size_tg $xl $yp up
    lappend gates(n,$sel) $i
    lappend gates(p,[dict get $complement $sel]) $i

    foreach net [list $left $right] dx {0.145 0.585} side {-1 1} {
        set x [expr {$xl + $dx}]
        set across [lindex $nets_at [expr {$side > 0 ? 2 * $i : 2 * $i - 3}]]
        if {$across ne $net} {
            line $x [expr {$yn + 0.2}] [expr {$yp + 0.2}]
            drop $x [dict get $tracks $net]
            lappend ends($net) $x
            continue
        }
        set x_gap [expr {$x + $side * 0.405}]
        foreach y [list [expr {$yn + 0.2}] [expr {$yp + 0.05}]] {
            rect locali [expr {min($x, $x_gap) - 0.085}] $y [expr {max($x, $x_gap) + 0.085}] [expr {$y + 0.17}]
        }
        if {$side > 0} {
            line $x_gap [expr {$yn + 0.2}] [expr {$yp + 0.22}]
            drop $x_gap [dict get $tracks $net]
            lappend ends($net) $x_gap
        }
    }
}

# --- photo input device
set xm [col_x 13]
device XM1 nfet $size_m1 $xm $yn down
set own_x [expr {$xm + 0.145}]
set photo_x [expr {$xm + 1.435}]
foreach x [list $own_x $photo_x] net {own photo} {
    set y [dict get $tracks $net]
    line $x [expr {$yn + 0.5}] [expr {$y + 0.1}]
    drop $x $y
    lappend ends($net) $x
}
lappend ends(photo) $cell_w
lappend ends(x) $cell_w
foreach net {nw ne sw se} {
    lappend ends($net) 0
}

# tracks; port stubs run to the cell edge
foreach {net y} $tracks {
    set x1 [tcl::mathfunc::min {*}$ends($net)]
    set x2 [tcl::mathfunc::max {*}$ends($net)]
    rect metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

# --- shields
# metal2 shields between rows, only where tracks of unrelated nets overlap.
# A shield is tied down by a grounded post at a cell end or in a wide gap.
set joined {}
foreach {tg sel left right} $columns {
    lappend joined "$left $right"
}
lappend joined "own photo"
set margin 0.3
set merge_gap 1.0
set posts [list 0.4 [expr {$cell_w - 0.35}]]
foreach gap $wide_gaps {
    lappend posts [expr {([col_x $gap] + [col_x [expr {$gap + 1}]]) / 2.0 + 0.365}]
}
set post_top {}
for {set k 1} {$k < $rows} {incr k} {
    set spans {}
    foreach {a ya} $tracks {
        foreach {b yb} $tracks {
            if {abs($ya - ($row_y0 + ($k - 1) * $row_pitch)) > 0.01 ||
                    abs($yb - ($row_y0 + $k * $row_pitch)) > 0.01 ||
                    "$a $b" in $joined || "$b $a" in $joined} {
                continue
            }
            set x1 [expr {max([tcl::mathfunc::min {*}$ends($a)], [tcl::mathfunc::min {*}$ends($b)])}]
            set x2 [expr {min([tcl::mathfunc::max {*}$ends($a)], [tcl::mathfunc::max {*}$ends($b)])}]
            if {$x1 < $x2} {
                lappend spans [list [expr {$x1 - $margin}] [expr {$x2 + $margin}]]
            }
        }
    }
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2
        if {[llength $merged] && $x1 < [lindex $merged end 1] + $merge_gap} {
            lset merged end 1 [expr {max($x2, [lindex $merged end 1])}]
        } else {
            lappend merged [list $x1 $x2]
        }
    }
    set y [expr {$row_y0 + ($k - 0.5) * $row_pitch}]
    foreach span $merged {
        lassign $span x1 x2
        set inside {}
        set nearest {}
        foreach x $posts {
            if {$x1 <= $x && $x <= $x2} {
                lappend inside $x
            }
            lappend nearest [list [expr {min(abs($x - $x1), abs($x - $x2))}] $x]
        }
        if {[llength $inside]} {
            set x [lindex $inside 0]
        } else {
            set x [lindex [lsort -real -index 0 $nearest] 0 1]
            set x1 [expr {max(0.24, min($x1, $x - 0.16))}]
            set x2 [expr {min($cell_w - 0.19, max($x2, $x + 0.16))}]
        }
        rect metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
        drop $x $y
        dict set post_top $x $y
    }
}
dict for {x y} $post_top {
    line $x 0.2 [expr {$y + 0.16}]
}

# select verticals run over the middle of a column, clear of the lines
set via_x [dict create \
    sel0 [gate_x 2] sel0_b [gate_x 3] sel1_b [gate_x 10] sel1 [gate_x 11]]

# --- gate bars
# the complement lines (sel0_b, sel1_b) gather their gates on metal1 bars
# outside the pad row, the others on metal2 bars over the pads
proc span {list x} {
    set xs [list $x]
    foreach i $list {
        lappend xs [gate_x $i]
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
foreach side {n p} pad [list $bar_n $bar_p] outer [list $bar_low $bar_high] {
    foreach sel {sel0 sel0_b sel1 sel1_b} {
        lassign [span $gates($side,$sel) [dict get $via_x $sel]] xa xb
        foreach i $gates($side,$sel) {
            set x [gate_x $i]
            rect metal1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
            if {[string match *_b $sel]} {
                wire metal1 0.23 $x $pad $x $outer
            } else {
                via1 $x $pad 1
            }
        }
        if {[string match *_b $sel]} {
            wire metal1 0.23 $xa $outer $xb $outer
        } else {
            wire metal2 0.14 $xa $pad $xb $pad
        }
    }
}

# --- select lines in metal3
set w3 0.3
set edge_l 0.4
set edge_r [expr {$cell_w - 0.4}]

# sel0: port on the left along the bottom
set x [dict get $via_x sel0]
wire metal3 $w3 $edge_l $y_low $x $y_low
wire metal3 $w3 $x $y_low $x $bar_p
via2 $x $bar_n
via2 $x $bar_p
via2 $edge_l $y_low

# sel0_b: port on the left along the top
set x [dict get $via_x sel0_b]
stack $x $bar_low
stack $x $bar_high
wire metal3 $w3 $x $bar_low $x $y_high
wire metal3 $w3 $edge_l $y_high $x $y_high
rect metal3 [expr {$x - 0.185}] $bar_high $x $y_high
via2 $edge_l $y_high

# sel1_b: port on the right along the bottom
set x [dict get $via_x sel1_b]
stack $x $bar_low
stack $x $bar_high
wire metal3 $w3 $x $y_low $x $bar_high
wire metal3 $w3 $x $y_low $edge_r $y_low
rect metal3 $x $y_low [expr {$x + 0.185}] $bar_low
via2 $edge_r $y_low

# sel1: port on the right along the top
set x [dict get $via_x sel1]
via2 $x $bar_n
via2 $x $bar_p
wire metal3 $w3 $x $bar_n $x $y_high
wire metal3 $w3 $x $y_high $edge_r $y_high
via2 $edge_r $y_high

foreach y [list $y_low $y_high] {
    rect metal2 0 [expr {$y - 0.07}] $edge_l [expr {$y + 0.07}]
    rect metal2 $edge_r [expr {$y - 0.07}] $cell_w [expr {$y + 0.07}]
}

# vcas on the gate of XM1
set vcas_x [expr {$xm + 0.79}]
via1 $vcas_x $bar_n 1
rect metal2 $vcas_x [expr {$bar_n - 0.07}] $cell_w [expr {$bar_n + 0.07}]

# pins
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
