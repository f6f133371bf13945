# Figures of the flow bench from the corners' sessions: tclsh figures.tcl FOLDER CORNER...
lassign $argv folder
set corners [lrange $argv 1 end]
if {$folder eq "" || [llength $corners] == 0} {
    error "usage: tclsh figures.tcl FOLDER CORNER..."
}

# Each corner's file, read whole before anything is printed
foreach corner $corners {
    set file [open $folder/$corner.figures]
    set figures($corner) [read $file]
    close $file
    foreach key {setup hold} {
        if {[catch {dict get $figures($corner) $key} value] || ![string is double -strict $value]
            || !(abs($value) < 1e6)} {
            error "$folder/$corner.figures has no finite slack for $key"
        }
    }
    foreach key {markers antennas} {
        if {[catch {dict get $figures($corner) $key} value] || ![string is integer -strict $value] || $value < 0} {
            error "$folder/$corner.figures has no count for $key"
        }
    }
    lappend setup [dict get $figures($corner) setup]
    lappend hold [dict get $figures($corner) hold]
    lappend counts [list [dict get $figures($corner) markers] [dict get $figures($corner) antennas]]
}

# Every session reads the same layout, so the counts must agree
if {[llength [lsort -unique $counts]] != 1} {
    error "the corners' sessions count different violations: $counts"
}
lassign [lindex $counts 0] markers antennas

foreach corner $corners {
    puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $figures($corner) setup]]
    puts [format "hold_slack_%s_ns = %.3f" $corner [dict get $figures($corner) hold]]
}
puts "route_markers = $markers"
puts "antenna_violations = $antennas"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "violations = [expr {$markers + $antennas}]"
