# Register mapping

# Import the Yosys commands
yosys -import

# Require the file names
foreach name {EPCORNER_VERILOG EPCORNER_TOP EPCORNER_LIBERTY EPCORNER_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
}
set liberty $::env(EPCORNER_LIBERTY)
set top $::env(EPCORNER_TOP)

# Read the library cells as black boxes for the instances named in the source
read_liberty -lib $liberty

# Read and synthesise
read_verilog $::env(EPCORNER_VERILOG)
hierarchy -check -top $top
synth -top $top

# Map the flip-flops
dfflibmap -liberty $liberty
opt_clean
stat -liberty $liberty

# Stop on any cell the library does not hold
select -assert-none {t:$*}

# Write the mapped netlist
write_verilog -noattr -noexpr $::env(EPCORNER_NETLIST)
