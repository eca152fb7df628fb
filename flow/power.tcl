# ------------------------------------------------------------------------------
# power.tcl     routed power of sar_control with the bench's activity
# ------------------------------------------------------------------------------

read_db      $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(TYPICAL_LIB)

set ::clock_tree_built 1
read_sdc  $::env(CONTROL_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# ------------------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------------------

# read_vcd reaches the ports only. Registers keep their RTL names in the
# netlist, so the bench's activity of each named net is set on its driver,
# back through any buffers, and OpenSTA propagates it through the logic and
# the clock gates.
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)

array set nets_by_name {}
foreach net [get_nets *] {
    set nets_by_name([string map {\\ {}} [get_full_name $net]]) $net
}
array set inputs {}
foreach port [all_inputs] {
    set inputs([get_full_name $port]) 1
}

set named_nets 0
set unnamed_signals {}
proc annotate {name density duty} {
    global nets_by_name inputs named_nets unnamed_signals
    if {[info exists inputs($name)]} {
        return
    }
    if {![info exists nets_by_name($name)]} {
        lappend unnamed_signals $name
        return
    }
    set net $nets_by_name($name)
    while {1} {
        set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} {
            lappend unnamed_signals $name
            return
        }
        set_power_activity -pins $driver -density $density -duty $duty
        set cell [get_cells -of_objects $driver]
        if {![get_property $cell is_buffer]} {
            break
        }
        set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
    }
    incr named_nets
}
source $::env(ACTIVITY_TCL)

puts "named nets $named_nets"
puts "signals without a net [llength $unnamed_signals]"
foreach name $unnamed_signals {
    puts "no net $name"
}
report_activity_annotation

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

set block  [ord::get_db_block]
set cells  0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE_SPACER"} {
        incr cells
    }
}
set die    [$block getDieArea]
set micron [$block getDbUnitsPerMicron]

puts "cells $cells"
puts "flip-flops [llength [all_registers -cells -edge_triggered]]"
puts "clock gates [llength [get_cells -quiet -filter "ref_name =~ sg13g2_*lgcp*" *]]"
puts "die area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]"

report_power -digits 6
