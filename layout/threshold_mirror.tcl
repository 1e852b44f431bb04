# outline
set cell_w 19.0
set cell_h 11.46
set rail_h 0.48

# row origins (diffusion bottom edges)
set ya 9.09
set yb 6.91
set yc 5.95
set n2_y 3.77
set n2_rot_y 4.04
set n2_small_y 4.35
set n1_y 2.77
set n0_top 1.68

# device sizes (w l)
set size_mr1 {1.5 4}
set size_mr2 {1 0.5}
set size_mu1 {0.42 8}
set size_mu2 {0.42 0.5}
set size_mu3 {0.42 1}
set size_mb1 {0.42 3}
set size_mb2 {1 2}
set size_mq1 {1 2}
set size_mq3 {1 2}
set size_mc1 {0.42 5}
set size_mc2 {1 1}
set size_mc4 {10 0.15}
set size_mv1 {0.42 2.5}
set size_mv2 {1 1}
set size_mp1 {10 0.15}
set size_mp2 {1 0.5}
set size_mp3 {0.42 2.5}

load threshold_mirror -silent
snap internal

# start from an empty cell when a previous run left one behind
box values -100um -100um 100um 100um
select area
delete

source [file join [file dirname [info script]] draw.tcl]

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# kit device placed by its diffusion corner (xl, yb); dir is where the gate
# contact sits: up, down, or right for a device turned on its side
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
    switch $dir {
        right {
            set orient 90
            set x [expr {$xl + $w / 2.0 + $shift}]
            set y [expr {$yb + ($l + 0.58) / 2.0}]
        }
        default {
            set x [expr {$xl + $l / 2.0 + 0.29}]
            set flip [expr {($type eq "nfet") == ($dir eq "down")}]
            set orient [expr {$flip ? "v" : "0"}]
            set y [expr {$yb + $w / 2.0 + ($flip ? -$shift : $shift)}]
        }
    }
    box values 0 0 0 0
    set inst [getcell $def $orient child 0 0 parent ${x}um ${y}um]
    select cell $inst
    identify $name
    select clear
}

# --- rails and taps
rect metal1 0 0 $cell_w $rail_h
rect metal1 0 [expr {$cell_h - $rail_h}] $cell_w $cell_h
rect psubdiff 0.3 0.13 18.7 0.41
rect nsubdiff 0.3 10.86 18.7 11.2
rect locali 0.3 0.185 18.7 0.355
rect locali 0.3 10.945 18.7 11.18
for {set x 0.45} {$x < 18.4} {set x [expr {$x + 0.36}]} {
    rect psubdiffcont $x 0.185 [expr {$x + 0.17}] 0.355
    rect mcon $x 0.185 [expr {$x + 0.17}] 0.355
    rect nsubdiffcont $x 10.945 [expr {$x + 0.17}] 11.115
    rect mcon $x 11.01 [expr {$x + 0.17}] 11.18
}
rect nwell 0.04 5.4 18.97 11.4

# --- row a: reference and threshold mirrors, dummies at both ends
device XDA1 pfet $size_mr1 0.22 $ya down
device XMR1 pfet $size_mr1 4.51 $ya down
device XMT1 pfet $size_mr1 9.36 $ya down
device XDA2 pfet $size_mr1 14.21 $ya down

# --- row b: cascodes with their dummies, vbp diodes, mirror outputs
device XMQ3 pfet $size_mq3 0.22 $yb up
device XMQ4 pfet $size_mq3 2.51 $yb up
device XMP2 pfet $size_mp2 5.36 $yb up
device XDB1 pfet $size_mr2 7.45 $yb up
device XMR2 pfet $size_mr2 8.80 $yb up
device XMT2 pfet $size_mr2 10.15 $yb up
device XDB2 pfet $size_mr2 11.50 $yb up
device XMB1 pfet $size_mb1 14.20 $yb up

# --- row c: long vbp loads
device XMV1 pfet $size_mv1 0.22 $yc down
device XMC1 pfet $size_mc1 3.57 $yc down
device XMU1 pfet $size_mu1 8.86 $yc down

# --- nfet row 2: vcas diodes, vddp diode on its side, start-up
device XMC2 nfet $size_mc2 0.30 $n2_y up
device XMC3 nfet $size_mc2 1.59 $n2_y up
device XMP1 nfet $size_mp1 3.50 $n2_rot_y right
device XMU3 nfet $size_mu3 14.455 $n2_small_y up
device XMU2 nfet $size_mu2 15.745 $n2_small_y up

# --- nfet row 1: cs diode on its side, vreset divider
device XMC4 nfet $size_mc4 0.30 $n1_y right
set v_x {11.0 12.29 13.58 14.87 16.16}
foreach name {XMV2 XMV3 XMV4 XMV5 XMV6} xl $v_x {
    device $name nfet $size_mv2 $xl $n1_y down
}

# --- nfet row 0: vbn and vbp diodes on the vss rail
set n0_y1 [expr {$n0_top - 1.0}]
set n0_y2 [expr {$n0_top - 0.42}]
device XMB2 nfet $size_mb2 0.20 $n0_y1 up
device XMB3 nfet $size_mb2 2.49 $n0_y1 up
device XMQ1 nfet $size_mq1 4.78 $n0_y1 up
device XMQ2 nfet $size_mq1 7.07 $n0_y1 up
device XMP3 nfet $size_mp3 9.92 $n0_y2 up


# --- row a local metal
foreach x {0.365 4.655 9.505 14.355 18.645} {
    rect metal1 [expr {$x - 0.115}] 10.5 [expr {$x + 0.115}] 11.0
}
rect metal1 0.25 8.655 0.6 9.2
rect metal1 18.4 8.655 18.76 8.885
rect metal1 18.53 6.51 18.76 9.2

# iref gates and the reference diode
rect metal1 8.78 8.655 9.67 8.885
rect metal1 9.11 8.115 10.92 8.345
rect metal1 9.7 8.115 10.0 8.885
rect metal1 9.62 7.9 9.85 8.345

# --- row b local metal
foreach x {0.365 4.945 7.595 8.385 11.645 12.435 14.345} {
    rect metal1 [expr {$x - 0.115}] 6.6 [expr {$x + 0.115}] 7.0
}
rect metal1 0.53 8.115 4.78 8.345
rect metal1 2.54 7.9 2.77 8.345
rect metal1 6.0 7.9 6.41 8.345
rect metal1 7.48 7.9 8.5 8.345
rect metal1 11.53 7.9 12.55 8.345

# vddp bus between rows b and c
rect metal1 0.25 6.51 18.76 6.77

# --- row c local metal
foreach x {0.365 9.005} {
    rect metal1 [expr {$x - 0.115}] 6.3 [expr {$x + 0.115}] 6.6
}
rect metal1 0.53 5.515 17.13 5.745

# --- nfet row 2 local metal
rect metal1 0.33 3.4 0.56 3.8
rect metal1 2.91 3.4 3.14 3.8
rect metal1 0.61 4.93 3.9 5.16
rect metal1 1.62 4.76 1.85 5.16
rect metal1 13.5 4.51 13.89 4.74

# vss bus and column on the right
rect metal1 15.6 3.91 18.78 4.21
rect metal1 18.55 0.4 18.78 4.21
rect metal1 15.775 4.2 16.005 4.4
rect metal1 17.48 3.7 17.71 3.92

# --- nfet row 1 local metal
rect metal1 10.3 3.24 10.69 3.47
rect metal1 11.31 2.38 17.43 2.61
rect metal1 11.03 2.38 11.35 2.8

# --- nfet row 0 local metal
rect metal1 0.51 1.84 17.81 2.07
rect metal1 2.52 1.67 2.75 1.85
foreach x {0.345 4.925 9.505} {
    rect metal1 [expr {$x - 0.115}] 0.4 [expr {$x + 0.115}] 0.7
}
rect metal1 12.74 0.4 12.97 1.3

# --- routes
set w2 0.14
set w3 0.3

# mref and mth
via1 8.945 9.84
via1 8.945 7.41
wire metal2 $w2 8.945 7.41 8.945 9.84
via1 13.795 9.84
via1 10.295 7.41
wire metal2 $w2 13.795 9.84 10.295 9.84
wire metal2 $w2 10.295 9.84 10.295 7.41

# th: the cascode drain straight to its port
via1 11.085 7.12
wire metal2 $w2 11.085 7.12 13.785 7.12

# iref: mirror gates, MB1, MU3 and the port
via1 13.4 8.77
via1 14.6 7.65
via1 14.6 4.56
wire metal2 $w2 13.4 8.77 14.6 8.77
wire metal2 $w2 14.6 8.77 14.6 4.56
via2 14.6 7.45
via2 18.75 7.45
wire metal3 $w3 14.6 7.45 18.75 7.45
rect metal2 18.75 7.38 $cell_w 7.52

# vbn
via1 0.75 1.955
rect metal2 0 1.885 0.75 2.025
via1 17.65 1.955
via1 17.65 7.12
wire metal2 $w2 17.65 1.955 17.65 7.12

# vbp
via1 1.5 8.23
via1 1.5 5.63
wire metal2 $w2 1.5 8.23 1.5 5.63
rect metal2 0 6.57 1.5 6.71
via1 7.215 1.18
via1 7.215 5.63
wire metal2 $w2 7.215 1.18 7.215 5.63

# vcas
via1 3.715 5.045
via1 3.715 6.16
wire metal2 $w2 3.715 5.045 3.715 6.16
via1 16.22 5.045
wire metal2 $w2 16.22 5.045 16.22 5.3
via2 16.22 5.3
via2 3.715 5.3
via2 0.6 5.3
wire metal3 $w3 0.6 5.3 16.22 5.3
rect metal2 0 5.23 0.6 5.37

# start
via1 15.245 5.045
via1 16.68 4.56
via1 17.295 6.16
wire metal2 $w2 15.245 5.045 15.245 4.56
wire metal2 $w2 15.245 4.56 16.68 4.56
wire metal2 $w2 16.68 4.56 16.68 6.16
wire metal2 $w2 16.68 6.16 17.295 6.16

via2 13.785 6.7
rect metal2 13.655 6.6 13.915 7.19
via2 18.75 6.7
wire metal3 $w3 13.785 6.7 18.75 6.7
rect metal2 18.75 6.63 $cell_w 6.77

# vreset
via1 11.145 3.5
via2 11.145 3.5
via2 3.155 3.5
via2 0.6 3.5
wire metal3 $w3 0.6 3.5 11.145 3.5
via1 3.155 6.16
wire metal2 $w2 3.155 3.5 3.155 6.16
rect metal2 0 3.43 0.6 3.57

# vcasp
via1 10.065 1.47
wire metal2 $w2 10.065 1.47 10.065 4.4
via2 10.065 4.4
via2 6.295 4.4
via2 0.6 4.4
wire metal3 $w3 0.6 4.4 10.065 4.4
via1 6.295 7.41
wire metal2 $w2 6.295 4.4 6.295 7.41
rect metal2 0 4.33 0.6 4.47

# ps
via1 5.505 4.185
via1 5.505 7.41
wire metal2 $w2 5.505 4.185 5.505 7.41

# vddp to the diode XMP1
via1 11.5 4.625
via1 11.5 6.64
wire metal2 $w2 11.5 4.625 11.5 6.64

# vss to XMC4
foreach x {4.925 9.505} {
    via1 $x 1.18
    via1 $x 2.915
    wire metal2 $w2 $x 1.18 $x 2.915
}

# pins
pin vss metal1 0 0 $cell_w $rail_h
pin vddp metal1 0 [expr {$cell_h - $rail_h}] $cell_w $cell_h
pin vbn metal2 0 1.885 0.3 2.025
pin vreset metal2 0 3.43 0.3 3.57
pin vcasp metal2 0 4.33 0.3 4.47
pin vcas metal2 0 5.23 0.3 5.37
pin vbp metal2 0 6.57 0.3 6.71
pin th metal2 18.7 6.63 $cell_w 6.77
pin iref metal2 18.7 7.38 $cell_w 7.52

select top cell
writeall force
gds write threshold_mirror.gds
quit -noprompt
