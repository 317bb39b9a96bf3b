# ----------------------------------------------------------------------------
# timing.tcl: worst setup and hold slack at one corner
# ----------------------------------------------------------------------------

foreach name {OKAREF_ODB OKAREF_SPEF OKAREF_SDC OKAREF_LIBERTY} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "timing: $name is not set or names no file"
        exit 1
    }
}

read_db      $::env(OKAREF_ODB)
read_liberty $::env(OKAREF_LIBERTY)

set ::clock_tree_built 1
read_sdc  $::env(OKAREF_SDC)
read_spef $::env(OKAREF_SPEF)

# ----------------------------------------------------------------------------
# Checks and paths
# ----------------------------------------------------------------------------

check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}

puts [format "endpoints = %d" [llength [sta::endpoints]]]
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
exit 0
