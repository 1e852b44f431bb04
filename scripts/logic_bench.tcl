# compiles one Icarus bench of the sequencer into $SIGNOFF_DIR, runs it and passes its output on

namespace eval logic_bench {}

# the one "name = count" line that a bench closes with
proc logic_bench::figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*$" $output]
    if {[llength $values] != 2} {
        error "the bench printed [expr {[llength $values] / 2}] lines of $name, not one"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        error "$name is not a count: $value"
    }
    return $value
}

proc logic_bench::run {root name directory {files {}}} {
    set benches [dict create \
        sequencer_bench {
            sources {benches/sequencer_bench.sv rtl/sequencer.sv model/pixel_model.sv}
            plusargs {patterns tests/cases/patterns}
            figure failures} \
        sequencer_reset {
            sources {benches/sequencer_reset.sv rtl/sequencer.sv}
            plusargs {}
            figure unknown_outputs}]
    if {![dict exists $benches $name]} {
        error "no logic bench called $name"
    }
    set bench [dict get $benches $name]
    set sources {}
    foreach source [dict get $bench sources] {
        lappend sources [file join $root $source]
    }
    set plusargs {}
    dict for {key path} [dict merge [dict get $bench plusargs] $files] {
        lappend plusargs +$key=[file join $root $path]
    }

    file mkdir $directory
    set image [file join $directory $name.vvp]
    set compile_log [file join $directory compile.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $compile_log}]} {
        error "iverilog failed:\n[exec cat $compile_log]"
    }
    set status [catch {exec vvp -n $image {*}$plusargs 2>@1} output]
    puts $output
    if {$status} {
        error "vvp stopped before the end of $name"
    }
    return [figure $output [dict get $bench figure]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set name [lindex $argv 0]
    if {[info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
    } else {
        set directory [file join build $name]
    }
    if {[catch {logic_bench::run [pwd] $name $directory} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
