#!/usr/bin/env tclsh
# usage: tclsh scripts/plots.tcl RUNS OUTDIR
# RUNS is the output folder of one `signoff run signoff/ashlit.toml` (build/signoff/ashlit)

namespace eval plots {}
source [file join [file dirname [file normalize [info script]]] figures.tcl]

# corner of a run, from the name that signoff gives its folder (CORNER_iin_VALUE)
proc plots::run_corner {folder} {
    if {![regexp {^([A-Za-z0-9_]+?)_iin_[0-9.e+-]+$} [file tail $folder] -> corner]} {
        error "$folder: no corner and input in the folder name"
    }
    return $corner
}

proc plots::runs {root bench} {
    set folders [lsort [glob -nocomplain -type d [file join $root spec $bench *]]]
    if {![llength $folders]} {
        error "no runs of $bench under $root"
    }
    return $folders
}

# input and stored current in nA of every memory_error run, by corner
proc plots::stored_points {root} {
    set points [dict create]
    foreach folder [runs $root memory_error] {
        set values [figures::read_values [file join $folder run.log]]
        set input [expr {[figures::value $values iin] * 1e9}]
        set stored [expr {[figures::value $values stored] * 1e9}]
        dict lappend points [run_corner $folder] [list $input [expr {$stored - $input}]]
    }
    dict for {corner list} $points {
        dict set points $corner [lsort -real -index 0 $list]
    }
    return $points
}

proc plots::threshold_samples {root} {
    set samples {}
    foreach folder [runs $root comparator_threshold] {
        set values [figures::read_values [file join $folder run.log]]
        lappend samples [figures::value $values ith_na]
    }
    return $samples
}

proc plots::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plots::gnuplot {script} {
    exec gnuplot << $script
}

proc plots::stored_error {root outdir work} {
    set points [stored_points $root]
    set plots {}
    foreach corner {tt ss_cold ff_hot} {
        if {![dict exists $points $corner]} {
            error "no memory_error run at $corner"
        }
        set data [file join $work stored_$corner.dat]
        write_data $data [dict get $points $corner]
        lappend plots "'$data' using 1:2 with linespoints title '$corner'"
    }
    lappend plots "(x < 50 ? 1 : 0.02*x) with lines dashtype 2 lc 'black' title 'limit'" \
        "(x < 50 ? -1 : -0.02*x) with lines dashtype 2 lc 'black' notitle"
    gnuplot "set terminal pngcairo size 640,420 font ',10' noenhanced
set output '[file join $outdir stored_error.png]'
set title 'memory_error, extracted pixel'
set logscale x
set xrange \[8:400\]
set xtics (10, 25, 60, 150, 350)
set xlabel 'input current (nA)'
set ylabel 'stored minus input (nA)'
set key top left
set grid
plot [join $plots ", "]"
}

proc plots::threshold {root outdir work} {
    set samples [threshold_samples $root]
    set data [file join $work threshold.dat]
    write_data $data [lmap sample $samples {list $sample}]
    gnuplot "set terminal pngcairo size 640,420 font ',10' noenhanced
set output '[file join $outdir threshold.png]'
set title 'comparator_threshold, extracted cells, schematic mismatch'
set xlabel 'trip current drawn from x (nA)'
set ylabel 'samples'
set boxwidth 0.5
set style fill solid 0.5
set grid
plot '$data' using (floor(\$1/0.5)*0.5+0.25):(1) smooth frequency with boxes title '[llength $samples] samples, tt'"
}

# one frame again with x, the comparator's output e and the edge bit written out
proc plots::frame {root outdir work pattern} {
    set source [file join $root spec frames tt_pattern_$pattern]
    set deck [figures::read_text [file join $source run.sp]]
    set start [string first ".control" $deck]
    if {$start < 0} {
        error "$source/run.sp has no control block"
    }
    set control ".control
set num_threads=1
save v(xdut.x) v(xdut.e) v(edge) v(frame_done)
run
wrdata frame.txt v(xdut.x) v(xdut.e) v(edge)
.endc
.end
"
    set folder [file join $work frame]
    file mkdir $folder
    foreach name {cells.spice} {
        file copy -force [file join $source $name] $folder
    }
    file copy -force [file join $root spice .spiceinit] $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel "[string range $deck 0 [expr {$start - 1}]]$control"
    close $channel
    exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
    gnuplot "set terminal pngcairo size 800,480 font ',10' noenhanced
set output '[file join $outdir frame.png]'
set multiplot layout 3,1 title 'frames, pattern $pattern, tt, extracted pixel'
set xrange \[9.5:24\]
set grid
set lmargin 10
set ylabel 'x (V)'
plot '[file join $folder frame.txt]' using (\$1*1e6):2 with lines notitle
set ylabel 'e (V)'
plot '[file join $folder frame.txt]' using (\$1*1e6):4 with lines notitle
set xlabel 'time (us)'
set ylabel 'edge (V)'
plot '[file join $folder frame.txt]' using (\$1*1e6):6 with lines notitle
unset multiplot"
}

proc plots::main {argv} {
    lassign $argv root outdir
    if {$root eq "" || $outdir eq ""} {
        error "usage: plots.tcl RUNS OUTDIR"
    }
    set work [file join build plots]
    file mkdir $work $outdir
    stored_error $root $outdir $work
    threshold $root $outdir $work
    frame $root $outdir $work 12
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
