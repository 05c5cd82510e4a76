# Register timing report

# Require the file names
foreach name {EPCORNER_LIBERTY EPCORNER_NETLIST EPCORNER_TOP EPCORNER_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report.tcl: $name is not set"
    }
}

# Read the design
read_liberty $::env(EPCORNER_LIBERTY)
read_verilog $::env(EPCORNER_NETLIST)
link_design $::env(EPCORNER_TOP)
read_sdc $::env(EPCORNER_SDC)

# Enable recovery and removal checks
set sta_recovery_removal_checks_enabled 1

# Report the units of every figure below
puts "section units"
report_units

# Report each clock as OpenSTA holds it
# Clock times and slews come back in seconds, so format_time turns them into the reported time unit.
puts "section clocks"
set sources {}
foreach clock [all_clocks] {
    puts "clock [get_full_name $clock]"
    puts " period [get_property $clock period]"
    puts " waveform [lmap time [sta::Clock_waveform $clock] {sta::format_time $time 6}]"
    set pins [lmap pin [get_property $clock sources] {get_full_name $pin}]
    lappend sources {*}$pins
    puts " sources $pins"
    puts " propagated [get_property $clock is_propagated]"
    set slews {}
    foreach limit {max min} {
        lappend slews $limit
        foreach edge {rise fall} {lappend slews [sta::format_time [sta::Clock_slew $clock $edge $limit] 6]}
    }
    puts " transition $slews"
}

# Report the ramp and arrival of each input and the load on each output
puts "section ports"
foreach port [all_inputs] {
    set name [get_full_name $port]
    puts "input $name"
    puts " transition max [get_property $port slew_max_rise] [get_property $port slew_max_fall] min [get_property $port slew_min_rise] [get_property $port slew_min_fall]"
    if {$name in $sources} continue
    sta::with_output_to_variable arrivals [list report_arrival -digits 4 $name]
    foreach line [split [string trim $arrivals] \n] {
        puts " arrival $line"
    }
}
foreach port [all_outputs] {
    puts "output [get_full_name $port]"
    puts " load pin [sta::format_capacitance [sta::port_ext_pin_cap $port max] 6] wire [sta::format_capacitance [sta::port_ext_wire_cap $port max] 6]"
}

# Collect capture and reset pins
# all_registers leaves out a clock gate, so the capture pins come from the timing endpoints, outputs of cells left aside.
# A clear pin whose clear arc the library left out is not asynchronous to OpenSTA, so the caller names every clear pin.
set resets {}
foreach pin [all_registers -async_pins] {lappend resets [get_full_name $pin]}
if {[info exists ::env(EPCORNER_RESETS)]} {
    foreach name $::env(EPCORNER_RESETS) {
        if {$name ni $resets} {lappend resets $name}
    }
}
set captures {}
foreach pin [sta::endpoints] {
    set name [get_full_name $pin]
    if {[get_property $pin direction] ne "input" || $name in $resets} continue
    lappend captures $name
}
foreach port [all_outputs] {lappend captures [get_full_name $port]}

# Report setup and hold to each capture pin on both edges
# The expanded clock shows each cell of the clock path, and with it the latency through a clock gate.
foreach {section delay} {setup max hold min} {
    puts "section $section"
    foreach capture [lsort -unique $captures] {
        foreach edge {rise fall} {
            report_checks -path_delay $delay -${edge}_to $capture -format full_clock_expanded -digits 4
        }
    }
}

# Report recovery and removal to each reset pin
foreach {section delay} {recovery max removal min} {
    puts "section $section"
    foreach reset [lsort $resets] {
        report_checks -path_delay $delay -to $reset -format full_clock_expanded -digits 4
    }
}

# Report the load on each net
puts "section nets"
foreach net [get_nets *] {
    report_net -digits 5 [get_full_name $net]
}
puts "section end"
