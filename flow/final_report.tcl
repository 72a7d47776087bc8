# Decoder sign-off figures

set figures_path $::env(REPORTS_DIR)/6_decoder_figures.rpt
set paths_path $::env(REPORTS_DIR)/6_decoder_paths.rpt
set figures [open $figures_path w]

# Write the worst slack of each corner and check
# Setup takes in the reset's recovery checks and hold its removal checks. A corner
# without a constrained path gets a word instead of a number, so the reader fails.
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [worst_slack -corner $corner -$side]
        if {abs($slack) > 1e6} {
            set slack unconstrained
        } else {
            set slack [format %.4f $slack]
        }
        puts $figures "slack $corner $check $slack ns"
    }
}

# Count the outputs that each check reaches
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set ends [find_timing_paths -to [all_outputs] -path_delay $side -scenes $corner \
            -group_path_count 1000 -endpoint_path_count 1]
        puts $figures "timed outputs $corner $check [llength $ends]"
    }
}

# Count antenna violations on the filled layout
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
puts $figures "antenna violating nets $antenna_nets"
close $figures

# Write the worst paths behind the figures
set paths [open $paths_path w]
close $paths
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -scenes $corner -path_delay $side -format full_clock_expanded >> $paths_path
    }
}
puts "wrote $figures_path and $paths_path"
