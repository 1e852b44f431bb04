package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts crossings.tcl]

proc run_on {files} {
    set folder [makeDirectory crossings_case]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach {run text} $files {
        file mkdir [file join $folder $run spec]
        set handle [open [file join $folder $run spec values.csv] w]
        puts -nonewline $handle $text
        close $handle
    }
    return [exec [info nameofexecutable] $::script $folder 2>@1]
}

set header "row,where,value,unit,netlist\n"

test table-row {each figure keeps its corner, value and run} {
    set table [run_on [list memory "${header}stored_current_error,ff_1v9_0c iin=2.5e-08,0.73,of limit,schematic\n"]]
    lindex [split $table \n] 2
} {| stored_current_error | ff_1v9_0c iin=2.5e-08 | 0.73 | of limit | schematic | memory |}
test table-two-runs {both runs appear, in name order} {
    set table [run_on [list wakeup "${header}wakeup,tt_rc_low iin=1e-08,1.46,us,schematic\n" \
        blocks "${header}powerdown_current,ss_1v9_70c,0.02,nA,schematic\n"]]
    list [lindex [split [lindex [split $table \n] 2] |] 6] [lindex [split [lindex [split $table \n] 3] |] 6]
} {{ blocks } { wakeup }}
test table-garbled {an unparsed line fails} -body {
    run_on [list memory "${header}stored_current_error,0.73\n"]
} -returnCodes error -match glob -result {*unparsed line*}
test table-header {a file of another format fails} -body {
    run_on [list memory "name,value\nx,1\n"]
} -returnCodes error -match glob -result {*unexpected header*}
test table-empty {a run with no figures fails} -body {
    run_on [list memory $header]
} -returnCodes error -match glob -result {*no figures*}
test table-empty-listed {a run with no figures still gets its line before the failure} {
    catch {run_on [list wakeup $header blocks "${header}powerdown_current,ss_1v9_70c,0.02,nA,schematic\n"]} output
    lindex [split $output \n] 3
} {| no figure | every crossing | - | - | - | wakeup |}
test table-missing {a folder with no runs fails} -body {
    run_on {}
} -returnCodes error -match glob -result {*no values.csv*}

cleanupTests
