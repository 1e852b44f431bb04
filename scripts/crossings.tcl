# collects the row figures of every crossing run into one markdown table
# usage: tclsh scripts/crossings.tcl FOLDER

proc read_values {path} {
    set rows {}
    set handle [open $path]
    gets $handle header
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '$header'"
    }
    while {[gets $handle line] >= 0} {
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unparsed line '$line'"
        }
        lappend rows $fields
    }
    close $handle
    return $rows
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/crossings.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set files [lsort [glob -nocomplain [file join $folder * spec values.csv]]]
if {[llength $files] == 0} {
    puts stderr "no values.csv under $folder"
    exit 1
}

puts "| Row | Corner and point | Value | Unit | Netlist | Run |"
puts "|---|---|---|---|---|---|"
# a run whose every sample gave no value still gets a line, and the table then ends in failure
set empty {}
foreach path $files {
    set run [file tail [file dirname [file dirname $path]]]
    set rows [read_values $path]
    if {[llength $rows] == 0} {
        puts "| no figure | every crossing | - | - | - | $run |"
        lappend empty $path
        continue
    }
    foreach fields $rows {
        lassign $fields row where value unit netlist
        puts "| $row | $where | $value | $unit | $netlist | $run |"
    }
}
foreach path $empty {
    puts stderr "$path: no figures"
}
if {[llength $empty]} {
    exit 1
}
