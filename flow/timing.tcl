# Final timing of pf_seq at one corner

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_RESULTS)/6_final.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
# worst_slack returns a huge value where no path ends, so such a result is
# refused rather than written.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "no timed path at corner $::env(SEQ_CORNER)"
    }
}
set out [open $::env(SEQ_FIGURES) w]
puts $out "setup $setup"
puts $out "hold $hold"
close $out
