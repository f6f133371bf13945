# Routed logic at one Liberty corner: slack at every endpoint on its own extraction, and the layout's violations
foreach name {FINAL_ODB FINAL_LIB FINAL_RULES FINAL_SDC FINAL_CORNER FINAL_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set corner $::env(FINAL_CORNER)
set folder $::env(FINAL_DIR)

foreach lib $::env(FINAL_LIB) {
    read_liberty $lib
}
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]

# Parasitics
# The SPEF is read after the SDC because OpenSTA times a load set later without the wires until the SPEF is
# read again.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FINAL_RULES)
write_spef $folder/$corner.spef
read_spef $folder/$corner.spef
report_parasitic_annotation -report_unannotated

# Slack
# Register data and reset pins and the outputs, so setup and recovery, hold and removal. An endpoint that no
# constraint reaches reads INF and stops the run.
set endpoints [concat [all_registers -data_pins] [all_outputs]]
if {[llength $endpoints] == 0} {
    error "no endpoints found"
}
set setup {}
set hold {}
foreach endpoint $endpoints {
    foreach side {max min} {
        set slack [get_property $endpoint slack_$side]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "[get_full_name $endpoint] has no $side slack at $corner ($slack)"
        }
        lappend [expr {$side eq "max" ? "setup" : "hold"}] $slack
    }
}
set setup [tcl::mathfunc::min {*}$setup]
set hold [tcl::mathfunc::min {*}$hold]

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $folder/$corner.max.rpt
report_checks -path_delay max -to [all_outputs] -fields {slew cap fanout} -digits 3 >> $folder/$corner.max.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $folder/$corner.min.rpt

# Violations
# The detailed router keeps its last markers in the database under DRC. Without that category the design was
# never routed by it, which must not read as zero.
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "the routed design holds no markers category of the detailed router"
}
set markers [$category getMarkerCount]
set antennas [check_antennas -report_file $folder/$corner.antennas.rpt]

set file [open $folder/$corner.figures w]
puts $file [list setup $setup hold $hold markers $markers antennas $antennas]
close $file
puts "$corner: setup $setup ns, hold $hold ns, $markers router markers, $antennas antenna violations"
