# ------------------------------------------------------------------------------
# timing.tcl     routed timing of sar_control at one corner
# ------------------------------------------------------------------------------

read_db      $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)

set ::clock_tree_built 1
read_sdc  $::env(CONTROL_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# ------------------------------------------------------------------------------
# Registers that no check reaches
# ------------------------------------------------------------------------------

# Clears are false paths from en, and a tied data pin has nothing to check
set cleared {}
foreach pin [get_fanout -from [get_ports en] -endpoints_only -flat] {
    lappend cleared [get_full_name $pin]
}

set checked [all_registers -data_pins]
set gates   [get_cells -quiet -filter "ref_name =~ sg13g2_*lgcp*" *]
if {[llength $gates] > 0} {
    set checked [concat $checked [get_pins -of_objects $gates -filter "lib_pin_name == GATE"]]
}

set timed   0
set untimed {}
foreach pin [all_registers -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} {
        lappend untimed "[get_full_name $pin] no clock"
    }
}
foreach pin $checked {
    set name [get_full_name $pin]
    if {$name in $cleared || [sta::pin_sim_logic_value $pin] in {0 1}} {
        continue
    }
    if {[get_property $pin slack_max] eq "INF" || [get_property $pin slack_min] eq "INF"} {
        lappend untimed "$name no setup or hold check"
    } else {
        incr timed
    }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

puts "corner $::env(CORNER)"
puts "timed pins $timed"
puts "clock gates [llength $gates]"
puts "untimed pins [llength $untimed]"
foreach line $untimed {
    puts "untimed $line"
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -path_delay min_max -format end -endpoint_path_count 1 \
    -group_path_count 1000 -digits 4
