# Shift register timing report

# Require the file names
foreach name {EPCORNER_LIBERTY EPCORNER_NETLIST EPCORNER_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report.tcl: $name is not set"
    }
}

# Read the design
read_liberty $::env(EPCORNER_LIBERTY)
read_verilog $::env(EPCORNER_NETLIST)
link_design shift
read_sdc $::env(EPCORNER_SDC)

# Enable recovery and removal checks
set sta_recovery_removal_checks_enabled 1

# Collect capture and reset pins
set resets {}
foreach pin [all_registers -async_pins] {lappend resets [get_full_name $pin]}
set captures {}
foreach pin [all_registers -data_pins] {
    set name [get_full_name $pin]
    if {$name ni $resets} {lappend captures $name}
}
foreach port [all_outputs] {lappend captures [get_full_name $port]}

# Report setup and hold to each capture pin on both edges
foreach {section delay} {setup max hold min} {
    puts "section $section"
    foreach capture [lsort $captures] {
        foreach edge {rise fall} {
            report_checks -path_delay $delay -${edge}_to $capture -digits 4
        }
    }
}

# Report recovery and removal to each reset pin
foreach {section delay} {recovery max removal min} {
    puts "section $section"
    foreach reset [lsort $resets] {
        report_checks -path_delay $delay -to $reset -digits 4
    }
}

# Report the load on each net
puts "section nets"
foreach net [get_nets *] {
    report_net -digits 5 [get_full_name $net]
}
puts "section end"
