# leaves placed; a leaf left out of this list is skipped with its routes
set present {switch_unit threshold_mirror comparator pass_counter memory power_down}

# outline; the width follows the first row, with the bias lanes beside the mirror
set margin  0.6
set right_margin 6.55
set rail    0.48
set gap_y   0.3
# the e run and lanes above the comparator keep 1.34 um from its MIM (capm.11)
set top_gap 1.4
set e_run_gap 1.3

# sequencer tracks in metal4, bottom up: a band over the top of the first
# row, clear of the mirror's metal3 below 7.7 um, and a band under the
# power-down stage for the counter and power-down lines
set track_y0    8.55
set track_pitch 0.63
set track_w     0.3
set tracks {
    iref sel1_b sel0 sel0_b sel1 boost samp2 samp1 mreset cpre cmp_en
}
set upper_tracks {frame_rst count_b count pd pd_b}

# vss metal3 under each band, and the metal2 bar that ties it down; the
# shields keep 1.34 um from the MIM plates (capm.11) and 0.4 um from other
# metal3, since they are wider than 3 um (m3.3d)
set shield_low  8.2
set shield_over 0.3
set shield_gap  0.4
set shield_min  0.33
set bar_y       14.45
set shield_split 13.6
set bar_w       0.3
set bar_gap     0.5
set row2_gap    0.65
set stage_gap   0.45

# metal4 vdd rail just over the memory, whose own metal4 ends 0.26 um below its top
set vdd_gap    0.1
set vdd_w      0.5
set upper_gap  0.8

# bias rows (metal2) under the lower band, above the mirror
set rows {x 11.75 vcas 12.13 vreset 12.51 vcasp 12.89 vbp 13.27 vbn 13.65}

# vertical lanes (metal3): channel beside the switch, gap, right margin;
# those right of the switch unit are given from its right edge, and those
# in the margin from the mirror's right edge.  Sequencer lanes keep to the
# switch side of the channel, behind a vss lane, and every sensitive lane
# rises on the mirror side.  The threshold leg's lane is the exception: it
# reaches x only from tick 20, and the select lines beside it switch at ticks
# 0 and 19, while the comparator's preset holds its net.
set lane_sel1_b 0.5
set lane_photo  1.17
set lane_th     1.17
set lane_guard  1.84
set lane_x      2.51
set lane_vcas   3.18
set lane_xgap   4.57
set lane_cmp_guard 5.22
set lane_cmp    5.87
set lane_mreset -3.9
set lane_bias   {vreset 0.35 vcasp 1.0 vcas 1.65 vbp 2.3 vbn 2.95}
set lane_right  6.2
set lane_left   0.3
set lane_w      0.33

# lanes left of the memory
set lane_samp1  0.95
set lane_boost  1.6
set vdd_tap_x   12.15

# power-down stage: bias lanes over the memory's right part, ordered so that
# their metal3 jogs across the stage to its left stubs never cross
set pd_lanes {vcasp 11.55 vreset 12.2 vbn 12.85 vcas 13.5 vdd 14.35}
set vcas_drop   0.45

# lanes between the power-down stage and the counter, from the switch unit's edge
set gap_lanes {vbp 3.9 edge 4.95 pd 0.5 pd_b 1.17}
set lane_count  5.6
set lane_frame  4.95
set edge_run_x  4.95

# power straps (metal1): channel and gap from the switch unit's edge, right from the mirror's
set vddp_x      2.5
set vddp_gap_x  6.35
set vddp_jog_y  11.8
set vss_right_x 5.9
set vss_left_x  0.15
set strap_w     0.3

# placement: lower-left corner and orientation ("h" mirrors left to right)
set threshold_x 3.75
set memory_x    2.2
set right_gap   0.95

set port_names {
    switch_unit      {photo nw ne sw se x sel1 sel1_b sel0 sel0_b vcas vddp vss}
    threshold_mirror {iref th vcas vcasp vreset vbn vbp vddp vss}
    comparator       {x in cmp_en cpre e o1 fg vbp vddp vss}
    memory           {x xs mreset samp1 samp2 boost vcasp vreset vddp vdd vss}
    power_down       {pd pd_b vdd vddp vbp vcasp vbn vcas vreset edge vss}
    pass_counter     {e count count_b frame_rst edge vddp vss}
}

snap internal
set unit [cif scale out]

proc um {value} {
    global unit
    expr {$value * $unit}
}

# --- leaf sizes and port rectangles, read from each leaf's labels
# The size is taken from the vddp rail, which spans the cell's top edge,
# because a leaf's bounding box may hold metal beyond its outline.
proc read_leaf {cell names} {
    global size label
    load $cell -silent
    select top cell
    foreach name $names {
        findlabel $name
        set label($cell,$name) [lmap v [box values] {um $v}]
    }
    lassign $label($cell,vddp) x1 y1 x2 y2
    set size($cell) [list $x2 $y2]
}

foreach cell $present {
    read_leaf $cell [dict get $port_names $cell]
}

# x positions from the first row's leaves
set channel [expr {$margin + [lindex $size(switch_unit) 0]}]
foreach name {lane_sel1_b lane_photo lane_x lane_th lane_guard lane_vcas
        lane_xgap lane_cmp_guard lane_cmp lane_mreset
        lane_count lane_frame edge_run_x vddp_x vddp_gap_x threshold_x} {
    set $name [expr {$channel + [set $name]}]
}
dict for {net x} $gap_lanes {
    dict set pd_lanes $net [expr {$channel + $x}]
}
set mirror_edge [expr {$threshold_x + [lindex $size(threshold_mirror) 0]}]
foreach name {lane_right vss_right_x} {
    set $name [expr {$mirror_edge + [set $name]}]
}
dict for {net x} $lane_bias {
    dict set lane_bias $net [expr {$mirror_edge + $x}]
}
set width [expr {$mirror_edge + $right_margin}]

# the second row sits over the lower band and its shield
set lower_top [expr {$track_y0 + [llength $tracks] * $track_pitch + $track_w / 2.0}]
set shield_high [expr {$lower_top + $shield_over}]
set row2_y [expr {$shield_high + $row2_gap}]

set placement [dict create \
    switch_unit      [list $margin 0 0] \
    threshold_mirror [list $threshold_x 0 h] \
    comparator       [list right $row2_y 0] \
    memory           [list $memory_x $row2_y 0] \
    power_down       [list $margin stage h] \
    pass_counter     [list right top 0]]

load pixel -silent
box values -1000um -1000um 1000um 1000um
select area
delete

# metal3 is logged so that the shields can be laid around it
set metal3_log {}
proc rect {layer x1 y1 x2 y2} {
    global metal3_log
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {$layer eq "metal3"} {
        lappend metal3_log [list $x1 $y1 $x2 $y2]
    }
}

# vss metal3 lane; left out of the log, so that a shield merges with it
proc guard {x y1 y2} {
    global lane_w
    set h [expr {$lane_w / 2.0}]
    box values [expr {$x - $h}]um ${y1}um [expr {$x + $h}]um ${y2}um
    paint metal3
}

# spans of x1..x2 free of logged metal3 between y1 and y2
proc free_spans {y1 y2 x1 x2} {
    global metal3_log shield_gap shield_min
    set blocked {}
    foreach r $metal3_log {
        lassign $r a b c d
        if {$d + $shield_gap > $y1 && $b - $shield_gap < $y2} {
            lappend blocked [list [expr {$a - $shield_gap}] [expr {$c + $shield_gap}]]
        }
    }
    set free {}
    set x $x1
    foreach span [lsort -real -index 0 $blocked] {
        lassign $span a c
        if {$a - $x >= $shield_min} {
            lappend free [list $x [expr {min($a, $x2)}]]
        }
        set x [expr {max($x, $c)}]
    }
    if {$x2 - $x >= $shield_min} {
        lappend free [list $x $x2]
    }
    lmap span $free {
        lassign $span a c
        if {$c - $a < $shield_min} continue
        set span
    }
}

# vss metal3 between y1 and y2 in the free spans of x1..x2, each span tied
# by a via to the metal2 bar at bar_y.  Below split, where lanes that end
# higher up leave more room, a span is laid only where it meets a span above.
proc shield {y1 y2 x1 x2 bar_y {split ""}} {
    global shield_min
    set y_top [expr {$split eq "" ? $y1 : $split}]
    set upper [free_spans $y_top $y2 $x1 $x2]
    foreach span $upper {
        lassign $span a c
        box values ${a}um ${y_top}um ${c}um ${y2}um
        paint metal3
        set mid [expr {($a + $c) / 2.0}]
        rect metal2 [expr {$mid - 0.185}] [expr {$bar_y - 0.14}] [expr {$mid + 0.185}] [expr {$bar_y + 0.14}]
        box values [expr {$mid - 0.14}]um [expr {$bar_y - 0.14}]um [expr {$mid + 0.14}]um [expr {$bar_y + 0.14}]um
        paint via2
    }
    if {$split eq ""} return
    foreach span [free_spans $y1 $split $x1 $x2] {
        lassign $span a c
        foreach above $upper {
            lassign $above a2 c2
            if {min($c, $c2) - max($a, $a2) >= $shield_min} {
                box values ${a}um ${y1}um ${c}um ${split}um
                paint metal3
                break
            }
        }
    }
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# metal2 pad stretched along x, where stubs and rows arrive
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal3 pad stretched along the lane
proc via3 {x y} {
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon_via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc drawn {cell} {
    global present
    expr {$cell in $present}
}

# --- placement
proc place {cell} {
    global placement size width margin top_gap right_gap stage_y
    lassign [dict get $placement $cell] x y orient
    lassign $size($cell) w h
    if {$x eq "right"} {
        set x [expr {$width - $right_gap - $w}]
    }
    if {$y eq "top"} {
        lassign [origin comparator] -> y_below
        set y [expr {$y_below + [lindex $size(comparator) 1] + $top_gap}]
    } elseif {$y eq "stage"} {
        set y $stage_y
    }
    set anchor_x [expr {$orient eq "h" ? $x + $w : $x}]
    box values 0 0 0 0
    set inst [getcell $cell $orient child 0 0 parent ${anchor_x}um ${y}um]
    select cell $inst
    identify x$cell
    select clear
    global at
    set at($cell) [list $x $y $orient]
}

proc origin {cell} {
    global at
    lrange $at($cell) 0 1
}

# port in pixel coordinates: side, edge x, centre y, stub height
proc terminal {cell name} {
    global at size label
    lassign $at($cell) px py orient
    lassign $size($cell) w h
    lassign $label($cell,$name) x1 y1 x2 y2
    if {$orient eq "h"} {
        lassign [list [expr {$w - $x2}] [expr {$w - $x1}]] x1 x2
    }
    set left [expr {$x1 < $w / 2.0}]
    set edge [expr {$left ? $px : $px + $w}]
    list [expr {$left ? "left" : "right"}] $edge \
        [expr {$py + ($y1 + $y2) / 2.0}] [expr {$y2 - $y1}]
}

# via onto a leaf's own port stub, for leaves with no metal3 over them
proc pickup {cell name} {
    global at size label
    lassign $at($cell) px py orient
    lassign $size($cell) w h
    lassign $label($cell,$name) x1 y1 x2 y2
    if {$orient eq "h"} {
        lassign [list [expr {$w - $x2}] [expr {$w - $x1}]] x1 x2
    }
    set x [expr {$px + ($x1 + $x2) / 2.0}]
    set y [expr {$py + ($y1 + $y2) / 2.0}]
    via2 $x $y
    list $x $y
}

# point on a leaf's port label, where the leaf has metal3 of its own
proc riser {cell name} {
    global at size label
    lassign $at($cell) px py orient
    lassign $size($cell) w h
    lassign $label($cell,$name) x1 y1 x2 y2
    if {$orient eq "h"} {
        lassign [list [expr {$w - $x2}] [expr {$w - $x1}]] x1 x2
    }
    list [expr {$px + ($x1 + $x2) / 2.0}] [expr {$py + ($y1 + $y2) / 2.0}]
}

# metal3 lane up from (x, y) that turns across to a via at (x2, y2); the lane
# stops at the turn so that it keeps its spacing to the next jog above.  A
# jog below y2 climbs the last part beside the via.
proc corner {x y x2 y2 {jog ""}} {
    global lane_w
    if {$jog eq ""} {
        set jog $y2
    }
    set half [expr {$lane_w / 2.0}]
    vwire metal3 $x [expr {$y - 0.19}] [expr {$jog + 0.15}] $lane_w
    set left [expr {min($x - $half, $x2)}]
    set right [expr {max($x + $half, $x2)}]
    hwire metal3 $jog $left $right 0.3
    if {$jog != $y2} {
        vwire metal3 $x2 [expr {$jog - 0.15}] $y2 $lane_w
    }
}

# vdd from a leaf's rail up or down to the metal4 rail
proc vdd_drop {cell x} {
    global vdd_y1 vdd_y2
    lassign [rail $cell vdd] y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set rail_y [expr {($vdd_y1 + $vdd_y2) / 2.0}]
    mcon_via1 $x $y
    via2 $x $y
    lane $x $y $rail_y
    via3 $x $rail_y
}

proc port_y {cell name} {
    lindex [terminal $cell $name] 2
}

proc rail {cell name} {
    global at label
    lassign $at($cell) px py
    lassign $label($cell,$name) x1 y1 x2 y2
    list [expr {$py + $y1}] [expr {$py + $y2}]
}

# stub from a leaf port out to a lane, with the via onto the lane
proc stub {cell name lane_x} {
    lassign [terminal $cell $name] side edge y h
    set inside [expr {$side eq "left" ? $edge + 0.1 : $edge - 0.1}]
    hwire metal2 $y $inside $lane_x $h
    via2 $lane_x $y
    return $y
}

# metal3 lane, at least long enough for the minimum area
proc lane {x y1 y2} {
    global lane_w
    set low [expr {min($y1, $y2) - 0.19}]
    set high [expr {max($y1, $y2) + 0.19}]
    set short [expr {0.75 - ($high - $low)}]
    if {$short > 0} {
        set low [expr {$low - $short / 2.0}]
        set high [expr {$high + $short / 2.0}]
    }
    vwire metal3 $x $low $high $lane_w
}

# lane from a point down or up to a sequencer track
proc to_track {net x y} {
    global track_y
    set ty $track_y($net)
    lane $x $y $ty
    via3 $x $ty
}

# metal2 link between two lanes
proc link {y x1 x2} {
    hwire metal2 $y $x1 $x2 0.14
    via2 $x1 $y
    via2 $x2 $y
    return $y
}

proc row {net x1 x2} {
    global rows
    link [dict get $rows $net] $x1 $x2
}

foreach cell $present {
    if {$cell in {memory power_down pass_counter}} continue
    place $cell
}
foreach cell {memory pass_counter} {
    if {$cell in $present} {
        place $cell
    }
}

proc top_edge {cell} {
    global at size
    expr {[lindex $at($cell) 1] + [lindex $size($cell) 1]}
}

# rows over the second row follow the leaves below them
set e_run_y [expr {[top_edge comparator] + $e_run_gap}]
set below [expr {[drawn memory] ? "memory" : "comparator"}]
set vdd_y1 [expr {max([top_edge $below] + $vdd_gap, $e_run_y + $track_w / 2.0 + 0.3)}]
set vdd_y2 [expr {$vdd_y1 + $vdd_w}]
set upper_y0 [expr {$vdd_y2 + $upper_gap}]

foreach {band y0} [list $tracks $track_y0 $upper_tracks $upper_y0] {
    set i 0
    foreach net $band {
        set track_y($net) [expr {$y0 + $i * $track_pitch}]
        incr i
        # a vss track keeps sel1_b's swing off the reference: at 4.8 fF beside it, iref moved
        # by 70 mV at every select change and the threshold leg with it
        if {$net eq "iref"} {
            set iref_guard_y [expr {$y0 + $i * $track_pitch}]
            incr i
        }
    }
}
set upper_top [expr {$track_y([lindex $upper_tracks end]) + $track_w / 2.0}]
set tracks [concat $tracks $upper_tracks]
set edge_run_y [expr {$track_y([lindex $upper_tracks end]) + $track_pitch}]

# the power-down stage goes over the upper band, so that its bias stubs
# and their jogs stay clear of the tracks
set stage_y [expr {$upper_top + $stage_gap}]
if {[drawn power_down]} {
    place power_down
}

# --- rails: vss along the bottom, vdd in metal4 over the memory
rect metal1 0 0 $width $rail
rect metal4 0 $vdd_y1 $width $vdd_y2

# --- sequencer tracks
foreach net $tracks {
    hwire metal4 $track_y($net) 0 $width $track_w
}
hwire metal4 $iref_guard_y 0 $width $track_w

# --- switch unit: diagonals and photo to the pixel edges, selects onto tracks
foreach net {nw ne se sw} {
    lassign [terminal switch_unit $net] side edge y h
    hwire metal2 $y 0 [expr {$edge + 0.1}] $h
}
set photo_y [stub switch_unit photo $lane_photo]
vwire metal3 $lane_photo 0 $photo_y $lane_w

to_track sel0 $lane_left [stub switch_unit sel0 $lane_left]
to_track sel1_b $lane_sel1_b [stub switch_unit sel1_b $lane_sel1_b]

# sel0_b, sel1 and iref rise from the leaves' own metal3 at their stubs,
# which holds a via2 of its own
to_track sel0_b $lane_samp1 [port_y switch_unit sel0_b]
to_track sel1 {*}[riser switch_unit sel1]
to_track iref {*}[riser threshold_mirror iref]

# vss lane between the sequencer lanes and x, tied to the bottom rail
guard $lane_guard 0 $shield_high
mcon_via1 $lane_guard [expr {$rail / 2.0}]
via2 $lane_guard [expr {$rail / 2.0}]

# --- x: switch and mirror in the channel, then across to the comparator
set x_low [stub switch_unit x $lane_x]
set x_row [row x $lane_x $lane_xgap]
lane $lane_x $x_low $x_row
set x_high [stub comparator x $lane_xgap]
if {[drawn memory]} {
    stub memory xs $lane_xgap
    set x_high [expr {max($x_high, [stub memory x $lane_xgap])}]
}
lane $lane_xgap $x_row $x_high

# --- bias lines from the mirror, up the right margin
foreach {net lane} $lane_bias {
    set bias_y($net) [stub threshold_mirror $net $lane]
}
foreach net {vreset vcasp vcas vbp} {
    set lane [dict get $lane_bias $net]
    lane $lane $bias_y($net) [dict get $rows $net]
}

# vcas back down the channel to the switch
set vcas_row [row vcas $lane_vcas [dict get $lane_bias vcas]]
set vcas_low [stub switch_unit vcas $lane_vcas]
lane $lane_vcas $vcas_low $vcas_row

# vbn up to its row, for the power-down stage
lane [dict get $lane_bias vbn] $bias_y(vbn) [dict get $rows vbn]

# vbp on to the comparator's bias leg, beside the comparator
set vbp_row [row vbp [dict get $lane_bias vbp] $lane_right]
lane $lane_right $vbp_row [stub comparator vbp $lane_right]

# --- threshold leg: up the channel into the comparator input
set th_low [stub threshold_mirror th $lane_th]
lane $lane_th $th_low [stub comparator in $lane_th]

# --- comparator controls onto the top tracks, and the clamp
# cpre drops from the comparator's own stub, so that x keeps a free lane on
# its side towards the controls
to_track cmp_en $lane_cmp [stub comparator cmp_en $lane_cmp]
guard $lane_cmp_guard [expr {$bar_y - 0.2}] [expr {[port_y comparator cmp_en] + 0.3}]
via2 $lane_cmp_guard $bar_y
to_track cpre {*}[pickup comparator cpre]
set clamp_o1 [stub comparator o1 $lane_cmp]
set clamp_fg [stub comparator fg $lane_cmp]
lane $lane_cmp $clamp_fg $clamp_o1

# --- pass counter: e over the comparator top, controls onto the upper tracks
if {[drawn pass_counter]} {
    set e_low [stub comparator e $lane_right]
    lane $lane_right $e_low $e_run_y
    via3 $lane_right $e_run_y
    # e drops onto the counter's own stub, so that the lane beside the counter stays free for pd_b
    lassign [pickup pass_counter e] e_x e_high
    hwire metal4 $e_run_y $e_x $lane_right $track_w
    via3 $e_x $e_run_y
    lane $e_x $e_run_y $e_high

    to_track frame_rst $lane_frame [stub pass_counter frame_rst $lane_frame]
    to_track count_b $lane_count [stub pass_counter count_b $lane_count]
    to_track count $lane_right [stub pass_counter count $lane_right]
}

# --- bias rows for the memory and the power-down stage
if {[drawn memory] || [drawn power_down]} {
    set vreset_row [row vreset $lane_x [dict get $lane_bias vreset]]
    set vcasp_row [row vcasp $lane_vcas [dict get $lane_bias vcasp]]
}

# --- memory: sampling lines down the left side, reset and bias lines down the right
if {[drawn memory]} {
    to_track samp2 $lane_left [stub memory samp2 $lane_left]
    to_track samp1 $lane_samp1 [stub memory samp1 $lane_samp1]
    to_track boost $lane_boost [stub memory boost $lane_boost]

    to_track mreset $lane_mreset [stub memory mreset $lane_mreset]
    lane $lane_x [stub memory vreset $lane_x] $vreset_row
    lane $lane_vcas [stub memory vcasp $lane_vcas] $vcasp_row
    vdd_drop memory [expr {[lindex [origin memory] 0] + $vdd_tap_x}]
}

# --- power-down stage: bias lines climb past the memory and cross the stage in metal3
if {[drawn power_down]} {
    foreach net {vcasp vreset vbn vcas} {
        set x [dict get $pd_lanes $net]
        set y [row $net $x [dict get $lane_bias $net]]
        if {$net eq "vbn"} {
            set stub_x $lane_left
            set stub_y [stub power_down vbn $lane_left]
        } else {
            lassign [pickup power_down $net] stub_x stub_y
        }
        # vcas turns under the stage's pd_b gate line, not beside it
        if {$net eq "vcas"} {
            corner $x $y $stub_x $stub_y [expr {$stub_y - $vcas_drop}]
        } else {
            corner $x $y $stub_x $stub_y
        }
    }

    set x [dict get $pd_lanes vbp]
    set y [row vbp $x [dict get $lane_bias vbp]]
    corner $x $y {*}[pickup power_down vbp]

    foreach net {pd pd_b} {
        set x [dict get $pd_lanes $net]
        to_track $net $x [stub power_down $net $x]
    }
    vdd_drop power_down [dict get $pd_lanes vdd]
}

# --- edge: counter and power-down stage joined by a metal4 run over the top row
set edge_ends {}
if {[drawn pass_counter]} {
    lane $lane_right [stub pass_counter edge $lane_right] $edge_run_y
    via3 $lane_right $edge_run_y
    lappend edge_ends $lane_right
}
if {[drawn power_down]} {
    set x [dict get $pd_lanes edge]
    lane $x [stub power_down edge $x] $edge_run_y
    via3 $x $edge_run_y
    lappend edge_ends $x
} else {
    lappend edge_ends $edge_run_x
}
set edge_x1 [tcl::mathfunc::min {*}$edge_ends]
hwire metal4 $edge_run_y $edge_x1 [tcl::mathfunc::max {*}$edge_ends] $track_w

# --- vddp strap: switch and mirror in the channel, comparator in the gap
proc bridge {cell name side x} {
    global at size
    lassign [rail $cell $name] y1 y2
    set px [lindex $at($cell) 0]
    set w [lindex $size($cell) 0]
    set inside [expr {$side eq "left" ? $px + 0.1 : $px + $w - 0.1}]
    rect metal1 [expr {min($inside, $x)}] $y1 [expr {max($inside, $x)}] $y2
    return [list $y1 $y2]
}
set half [expr {$strap_w / 2.0}]
lassign [bridge switch_unit vddp right $vddp_x] vddp_low
bridge threshold_mirror vddp left $vddp_x
vwire metal1 $vddp_x $vddp_low $vddp_jog_y $strap_w
hwire metal1 $vddp_jog_y [expr {$vddp_x - $half}] [expr {$vddp_gap_x + $half}] $strap_w
lassign [bridge comparator vddp left $vddp_gap_x] -> vddp_high
vwire metal1 $vddp_gap_x $vddp_jog_y $vddp_high $strap_w

set vddp_top $vddp_high
if {[drawn memory]} {
    lassign [bridge memory vddp right $vddp_gap_x] -> top
    set vddp_top [expr {max($vddp_top, $top)}]
}
if {[drawn power_down]} {
    lassign [bridge power_down vddp right $vddp_gap_x] -> top
    set vddp_top [expr {max($vddp_top, $top)}]
}
if {[drawn pass_counter]} {
    lassign [bridge pass_counter vddp left $vddp_gap_x] -> top
    set vddp_top [expr {max($vddp_top, $top)}]
}
vwire metal1 $vddp_gap_x $vddp_high $vddp_top $strap_w

# --- vss straps on both sides for the upper rows
lassign [bridge comparator vss right $vss_right_x] -> vss_high
if {[drawn pass_counter]} {
    lassign [bridge pass_counter vss right $vss_right_x] -> vss_high
}
vwire metal1 $vss_right_x 0 $vss_high $strap_w
set vss_high 0
foreach cell {memory power_down} {
    if {[drawn $cell]} {
        lassign [bridge $cell vss left $vss_left_x] -> top
        set vss_high [expr {max($vss_high, $top)}]
    }
}
if {$vss_high > 0} {
    vwire metal1 $vss_left_x 0 $vss_high $strap_w
}

# --- shields under the bands: metal2 bars onto the vss straps at both sides
hwire metal2 $bar_y $vss_left_x $vss_right_x $bar_w
mcon_via1 [expr {$vss_left_x + 0.05}] $bar_y
mcon_via1 $vss_right_x $bar_y
shield $shield_low $shield_high $lane_w [expr {$width - $lane_w}] $bar_y $shield_split
foreach span [free_spans $shield_low $shield_high $lane_w [expr {$width - $lane_w}]] {
    lassign $span a c
    if {$c - $a >= 0.6} {
        via3 [expr {($a + $c) / 2.0}] $iref_guard_y
    }
}

if {[drawn power_down]} {
    set upper_low [expr {$vdd_y2 + $bar_gap}]
    set upper_bar [expr {$upper_low + 0.25}]
    set upper_right [expr {$channel + [dict get $gap_lanes vbp] - 0.6}]
    hwire metal2 $upper_bar $vss_left_x $upper_right $bar_w
    mcon_via1 [expr {$vss_left_x + 0.05}] $upper_bar
    shield $upper_low [expr {$upper_top + $shield_over}] $lane_w $upper_right $upper_bar
}

# --- pins
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
foreach net $tracks {
    set y $track_y($net)
    pin $net metal4 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
}
pin vdd metal4 0 $vdd_y1 0.3 $vdd_y2
pin vss metal1 0 0 0.3 $rail
foreach net {nw ne se sw} {
    lassign [terminal switch_unit $net] side edge y h
    pin $net metal2 0 [expr {$y - $h / 2.0}] 0.3 [expr {$y + $h / 2.0}]
}
pin edge metal4 $edge_x1 [expr {$edge_run_y - 0.15}] [expr {$edge_x1 + 0.3}] [expr {$edge_run_y + 0.15}]
pin photo metal3 [expr {$lane_photo - 0.15}] 0 [expr {$lane_photo + 0.15}] 0.3

set height 0
foreach cell $present {
    set top [expr {[lindex [origin $cell] 1] + [lindex $size($cell) 1]}]
    set height [expr {max($height, $top + $gap_y)}]
}
puts [format "pixel size %.2f x %.2f um" $width $height]

# save the pixel alone: writing all cells again would rewrite the leaves' device cells
select top cell
save pixel
gds write pixel.gds
quit -noprompt
