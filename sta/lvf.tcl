# LVF timing report

# Require the file names and the variation mode
foreach name {EPCORNER_LIBERTY EPCORNER_NETLIST EPCORNER_TOP EPCORNER_SDC EPCORNER_POCV_MODE EPCORNER_QUANTILE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "lvf.tcl: $name is not set"
    }
}

# Set the variation mode before anything is read or timed
# OpenSTA 3.1 crashes when the mode is changed after timing has been computed.
sta::set_pocv_mode $::env(EPCORNER_POCV_MODE)
sta::set_pocv_quantile $::env(EPCORNER_QUANTILE)

# Read the design
read_liberty $::env(EPCORNER_LIBERTY)
read_verilog $::env(EPCORNER_NETLIST)
link_design $::env(EPCORNER_TOP)
read_sdc $::env(EPCORNER_SDC)
puts "mode [sta::pocv_mode] quantile [sta::pocv_quantile]"

# Report every register's clock to Q arc on both edges of Q
# Each path starts at the register's own clock pin (CLK of a flip-flop, GATE_N of the
# latch), so the Q line is its clock to Q arc.
foreach pin [lsort [lmap pin [all_registers -clock_pins] {get_full_name $pin}]] {
    set register [file dirname $pin]
    foreach edge {rise fall} {
        puts "arc $register [file tail $pin] $edge"
        report_checks -path_delay max -from [get_pins $pin] -${edge}_through [get_pins $register/Q] \
            -fields {slew cap} -digits 6
    }
}
puts "end"
