# Shift register mapping

# Import the Yosys commands
yosys -import

# Require the file names
foreach name {EPCORNER_VERILOG EPCORNER_LIBERTY EPCORNER_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
}
set liberty $::env(EPCORNER_LIBERTY)

# Read and synthesise
read_verilog $::env(EPCORNER_VERILOG)
hierarchy -check -top shift
synth -top shift

# Map the flip-flops
dfflibmap -liberty $liberty
opt_clean
stat -liberty $liberty

# Stop on any cell the library does not hold
select -assert-none {t:$*}

# Write the mapped netlist
write_verilog -noattr -noexpr $::env(EPCORNER_NETLIST)
