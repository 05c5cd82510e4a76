# Timed-path check

namespace eval ::epcorner::paths {
    variable limit 10.0
    variable criteria {}
    variable cells {}
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}

    # Designs in sta/ with the cells each maps onto and the inputs held at one level after the first clock edge
    # The scan register shifts si with en low, so its clock passes the gate on SCE alone.
    variable designs {
        shift {
            title "shift register" top shift
            cells {sg13g2_dfrbp_1 4}
            held {}
        }
        gated {
            title "gated shift register" top gated_shift
            cells {sg13g2_slgcp_1 1 sg13g2_dfrbp_1 4}
            held {en 1}
        }
        scan {
            title "scan shift register" top scan_shift
            cells {sg13g2_slgcp_1 1 sg13g2_sdfrbpq_1 3 sg13g2_dfrbp_1 1}
            held {en 0 se 1 din 0}
        }
    }
}

# Return the criteria and cells, read once from the spec
proc ::epcorner::paths::Spec {} {
    variable criteria
    variable cells
    if {$criteria eq ""} {lassign [::epcorner::cli::Load] criteria cells}
    return [list $criteria $cells]
}

# Return the characterisation criteria
proc ::epcorner::paths::Criteria {} {
    return [lindex [Spec] 0]
}

# Look up a design
proc ::epcorner::paths::layout {name} {
    variable designs
    if {![dict exists $designs $name]} {
        ::epcorner::fail "unknown design $name (known: [join [dict keys $designs] {, }])"
    }
    return [dict merge [dict get $designs $name] [dict create name $name]]
}

# Confirm the library holds every cell of a design
proc ::epcorner::paths::confirm_library {text layout path} {
    set missing {}
    foreach cell [dict keys [dict get $layout cells]] {
        if {![regexp "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text]} {lappend missing $cell}
    }
    if {[llength $missing]} {
        ::epcorner::fail "library $path holds no [join $missing {, }], which the [dict get $layout name] design needs"
    }
}

# Name the pins of each cell by their role, from the spec
proc ::epcorner::paths::roles {names} {
    set cells [lindex [Spec] 1]
    set roles {}
    foreach name $names {
        if {![dict exists $cells cells $name]} {::epcorner::fail "spec/cells.tcl has no cell $name"}
        set entry [dict get $cells cells $name]
        set role [dict create kind [dict get $entry kind] clock [dict get $entry clock] \
            output [lindex [dict get $entry outputs] 0]]
        switch -- [dict get $entry kind] {
            flop {
                if {![dict exists $entry clear]} {::epcorner::fail "$name has no clear pin to start the register from"}
                foreach key {data clear scan_in scan_enable} {
                    if {[dict exists $entry $key]} {dict set role $key [dict get $entry $key]}
                }
            }
            gate {
                foreach key {enable test} {dict set role $key [dict get $entry $key]}
            }
            default {
                ::epcorner::fail "$name is a [dict get $entry kind], which the timed-path check does not place"
            }
        }
        dict set roles $name $role
    }
    return $roles
}

# Return the input pins a role times against the clock
proc ::epcorner::paths::checked_pins {role} {
    set pins {}
    foreach key {data scan_in scan_enable enable test} {
        if {[dict exists $role $key]} {lappend pins [dict get $role $key]}
    }
    return $pins
}

# Run the timed-path check on one design
proc ::epcorner::paths::check {liberty workdir {name shift}} {
    variable limit
    set started [clock milliseconds]
    set layout [layout $name]
    set top [dict get $layout top]
    set liberty [file normalize $liberty]
    set workdir [file normalize $workdir]
    set sources [file join $::epcorner::top sta]
    set verilog [file join $sources $top.v]
    set sdc [file join $sources $top.sdc]
    foreach path [list $verilog $sdc [file join $sources map.tcl] [file join $sources report.tcl]] {
        if {![file readable $path]} {::epcorner::fail "missing $path"}
    }
    if {![file readable $liberty]} {::epcorner::fail "cannot read Liberty $liberty"}
    if {[string match $sources/* $workdir/]} {::epcorner::fail "work folder $workdir lies under $sources"}
    set library [::epcorner::slurp $liberty]
    confirm_library $library $layout $liberty
    set roles [roles [dict keys [dict get $layout cells]]]
    file mkdir $workdir

    # Map the register onto the library
    ::epcorner::say "paths: mapping $verilog with Yosys"
    set netlist [Map $liberty $verilog $top $workdir]
    set design [read_netlist [::epcorner::slurp $netlist]]
    confirm_design $design $layout $roles

    # Time the mapped netlist
    ::epcorner::say "paths: timing $netlist with OpenSTA"
    set text [Time $liberty $netlist $top $sdc $workdir]
    set report [parse_report $text]
    set constraints [read_sdc $sdc]
    set tables [::epcorner::liberty::read $liberty]
    set expected [expected_paths $design $roles $tables]
    confirm_report $report $expected
    set absent {}
    foreach item [expected_paths $design $roles] {
        if {$item ni $expected} {
            lassign $item section pin edge
            lappend absent "$section $pin $edge: the library holds no table for this check, which was left out and stands on signoff/pending"
        }
    }

    # Simulate the same netlist
    set header [read_header $library]
    set plan [stimulus $design $layout $roles $constraints $header]
    set deck [deck $design $roles $constraints $header $plan]
    set rundir [file join $workdir spice]
    ::epcorner::say "paths: simulating [dict size [dict get $design instances]] cells with ngspice in $rundir"
    set output [Simulate [dict get $deck text] $rundir]
    set values [parse_measures $output [dict get $deck measures]]
    set crossings [crossings $values $plan]

    # Compare each simulated path
    set scale [dict get $constraints timescale]
    set rows {}
    set notes $absent
    foreach path [dict get $report paths] {
        set section [dict get $path section]
        if {$section ni {setup hold}} continue
        set label [path_label $path]
        set launch [dict get $path launch]
        # Skip paths from an input port: their arrival is the input delay alone, with no cell to simulate.
        if {$launch eq ""} {
            lappend notes "$section $label: input delay only, no cell to simulate"
            continue
        }
        set node [pin_node $design [dict get $plan chain nodes] [dict get $path endpin]]
        set key [list $node [dict get $path edge]]
        if {![dict exists $crossings $key]} {
            ::epcorner::fail "no simulated crossing for $section $label"
        }
        set crossing [dict get $crossings $key]
        if {[dict get $crossing driver] ne $launch} {
            ::epcorner::fail "$section $label: the netlist drives $node from [dict get $crossing driver], not $launch"
        }
        set sta [expr {[dict get $path delay] * $scale * 1e12}]
        set spice [expr {[dict get $crossing delay] * 1e12}]
        lappend rows [dict merge [dict create name "$section $label"] [compare $sta $spice $limit]]
    }
    set clock_rows [latencies $report $design $plan $crossings $scale $limit]

    # Check every reported slack
    set slacks {}
    foreach path [dict get $report paths] {
        set name "[dict get $path section] [path_label $path]"
        set slack [expr {[dict get $path slack] * $scale * 1e12}]
        set status [expr {[dict get $path status] eq "MET" ? "pass" : "fail"}]
        dict set slacks $name [dict create slack_ps $slack result $status]
        if {$status ne "pass"} {::epcorner::say [format "paths: %s: slack %.1f ps VIOLATED" $name $slack]}
    }
    set gating [gate_checks $report $design $roles $scale]

    # Print the tables and the verdict
    # The clock latency through a gate is held to the same bound as the paths.
    foreach line [table $rows] {::epcorner::say $line}
    if {[llength $clock_rows]} {
        foreach line [table $clock_rows] {::epcorner::say "clock latency: $line"}
    }
    foreach check $gating {
        ::epcorner::say [format "paths: %s %s %s checked as '%s', library time %.1f ps, slack %.1f ps" \
            [dict get $check section] [dict get $check pin] [dict get $check edge] [dict get $check endkind] \
            [dict get $check library_ps] [dict get $check slack_ps]]
    }
    foreach note $notes {::epcorner::say "paths: $note"}
    set result [verdict [concat $rows $clock_rows] $slacks]
    set worst [worst [concat $rows $clock_rows]]
    set met [llength [lsearch -all -exact [lmap slack [dict values $slacks] {dict get $slack result}] pass]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    ::epcorner::say [format "paths: worst %s at %+.2f %%, %d paths compared, %d slacks met of %d, %s in %.1f s" \
        [dict get $worst name] [dict get $worst error_pct] [llength $rows] \
        $met [dict size $slacks] $result $seconds]
    set paths {}
    foreach row $rows {
        dict set paths [dict get $row name] [dict remove $row name]
    }
    set cells [lmap {cell count} [dict get $layout cells] {list $count $cell}]
    set clocks {}
    foreach row $clock_rows {
        dict set clocks [dict get $row name] [dict remove $row name]
    }
    return [dict create result $result paths $paths clocks $clocks slacks $slacks worst $worst notes $notes gating $gating \
        cells $cells plan [dict remove $plan chain clocking drives]]
}

# Compare the clock latency through each gate
# OpenSTA takes the late latency for the launch of a setup path and the capture of a hold or removal
# path, and the early latency for the others. Both are held against the one simulated gate delay.
proc ::epcorner::paths::latencies {report design plan crossings scale limit} {
    set nodes [dict get $plan chain nodes]
    set gates [dict get $plan clocking gates]
    set found {}
    foreach path [dict get $report paths] {
        set late [expr {[dict get $path type] eq "max"}]
        set sides {}
        if {[dict get $path launch] ne ""} {
            lappend sides [dict get $path launch]/CLK [dict get $path latency] [expr {$late ? "late" : "early"}]
        }
        if {[dict exists $path capture]} {
            lappend sides [dict get $path capture] [dict get $path capture_latency] [expr {$late ? "early" : "late"}]
        }
        foreach {pin value timing} $sides {
            set node [pin_node $design $nodes $pin]
            if {[dict exists $gates $node]} {dict lappend found [list $timing $node] $value}
        }
    }

    # Hold every latency of one kind to the gate's simulated delay
    set rows {}
    foreach key [lsort [dict keys $found]] {
        lassign $key timing node
        set gate [dict get $gates $node]
        set values [dict get $found $key]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$high - $low > 2e-4} {
            ::epcorner::fail [format "OpenSTA reports %s clock latencies from %.4f to %.4f at %s" $timing $low $high [dict get $gate pin]]
        }
        set crossing [list $node rise]
        if {![dict exists $crossings $crossing]} {::epcorner::fail "no simulated crossing at [dict get $gate pin]"}
        if {[dict get $crossings $crossing driver] ne [dict get $gate name]} {
            ::epcorner::fail "the netlist drives $node from [dict get $crossings $crossing driver], not [dict get $gate name]"
        }
        set sta [expr {$high * $scale * 1e12}]
        set spice [expr {[dict get $crossings $crossing delay] * 1e12}]
        set name "$timing clock [dict get $plan clock]->[dict get $gate pin] rise"
        lappend rows [dict merge [dict create name $name] [compare $sta $spice $limit]]
    }
    return $rows
}

# Collect the checks on each clock gate's enable pins
proc ::epcorner::paths::gate_checks {report design roles scale} {
    set pins {}
    dict for {name instance} [dict get $design instances] {
        set role [dict get $roles [dict get $instance cell]]
        if {[dict get $role kind] ne "gate"} continue
        foreach key {enable test} {lappend pins $name/[dict get $role $key]}
    }
    set checks {}
    foreach path [dict get $report paths] {
        if {[dict get $path endpin] ni $pins} continue
        lappend checks [dict create section [dict get $path section] pin [dict get $path endpin] \
            edge [dict get $path edge] endkind [dict get $path endkind] \
            library_ps [expr {[dict get $path margin] * $scale * 1e12}] \
            slack_ps [expr {[dict get $path slack] * $scale * 1e12}]]
    }
    return $checks
}

# Name a reported path
proc ::epcorner::paths::path_label {path} {
    set from [expr {[dict get $path launch] eq "" ? [dict get $path start] : "[dict get $path launch]/CLK"}]
    return "$from->[dict get $path endpin] [dict get $path edge]"
}

# Find a pin's deck node
proc ::epcorner::paths::pin_node {design nodes pin} {
    if {[regexp {^(.+)/(\w+)$} $pin -> instance name]} {
        if {![dict exists $design instances $instance pins $name]} {::epcorner::fail "netlist has no pin $pin"}
        set net [dict get $design instances $instance pins $name]
    } else {
        set net $pin
    }
    if {![dict exists $nodes $net]} {::epcorner::fail "netlist has no net for $pin"}
    return [dict get $nodes $net]
}

# Compare STA with ngspice
proc ::epcorner::paths::compare {sta spice limit} {
    if {![::epcorner::is_number $sta] || ![::epcorner::is_number $spice] || $spice <= 0} {
        ::epcorner::fail "cannot compare STA $sta ps with ngspice $spice ps"
    }
    set error [expr {($sta - $spice) / $spice * 100.0}]
    set result [expr {abs($error) <= $limit ? "pass" : "fail"}]
    return [dict create sta_ps $sta ngspice_ps $spice error_pct $error result $result]
}

# Decide the verdict
proc ::epcorner::paths::verdict {rows slacks} {
    if {![llength $rows]} {::epcorner::fail "no flip-flop launched path was compared"}
    foreach row $rows {
        if {[dict get $row result] ne "pass"} {return fail}
    }
    dict for {name slack} $slacks {
        if {[dict get $slack result] ne "pass"} {return fail}
    }
    return pass
}

# Pick the largest error
proc ::epcorner::paths::worst {rows} {
    if {![llength $rows]} {::epcorner::fail "no compared path to rank"}
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([dict get $row error_pct]) > abs([dict get $worst error_pct])} {set worst $row}
    }
    return $worst
}

# Format the table
proc ::epcorner::paths::table {rows} {
    set width [string length path]
    foreach row $rows {
        set width [expr {max($width, [string length [dict get $row name]])}]
    }
    set lines [list [format "%-*s %9s %11s %8s  %s" $width path "sta ps" "ngspice ps" "error %" result]]
    foreach row $rows {
        lappend lines [format "%-*s %9.1f %11.1f %+8.2f  %s" $width [dict get $row name] \
            [dict get $row sta_ps] [dict get $row ngspice_ps] [dict get $row error_pct] [dict get $row result]]
    }
    return $lines
}

# Find a tool
proc ::epcorner::paths::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {::epcorner::fail "$name is not on PATH"}
    return [lindex $path 0]
}

# Run a tool in a folder
proc ::epcorner::paths::Run {folder log environment command} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        exec env {*}$environment {*}$command >& $log
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
        ::epcorner::fail "[file tail [lindex $command 0]] exited with status $status[Quote $log]"
    } trap CHILDKILLED {- options} {
        ::epcorner::fail "[file tail [lindex $command 0]] was killed ([lindex [dict get $options -errorcode] 2])[Quote $log]"
    } finally {
        cd $here
    }
    return [::epcorner::slurp $log]
}

# Quote a log's first error
proc ::epcorner::paths::Quote {log} {
    set text [expr {[file readable $log] ? [::epcorner::slurp $log] : ""}]
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M} $line]} {return ": [string trim $line] (see $log)"}
    }
    return ", see $log"
}

# Reject warnings and errors
proc ::epcorner::paths::clean {text tool log} {
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(warning|error)\M} $line]} {
            ::epcorner::fail "$tool printed '[string trim $line]', see $log"
        }
    }
}

# Map with Yosys
proc ::epcorner::paths::Map {liberty verilog top workdir} {
    set folder [file join $workdir yosys]
    set netlist [file join $folder ${top}_mapped.v]
    set log [file join $folder yosys.log]
    file delete $netlist
    set environment [list TMPDIR=/tmp EPCORNER_VERILOG=$verilog EPCORNER_TOP=$top \
        EPCORNER_LIBERTY=$liberty EPCORNER_NETLIST=$netlist]
    set text [Run $folder $log $environment [list [tool yosys] -c [file join $::epcorner::top sta map.tcl]]]
    clean $text yosys $log
    if {![regexp {(?n)^End of script\.} $text]} {::epcorner::fail "Yosys did not reach the end of its script, see $log"}
    if {![file readable $netlist]} {::epcorner::fail "Yosys wrote no netlist, see $log"}
    return $netlist
}

# Time with OpenSTA
proc ::epcorner::paths::Time {liberty netlist top sdc workdir} {
    set folder [file join $workdir sta]
    set log [file join $folder sta.log]
    set environment [list EPCORNER_LIBERTY=$liberty EPCORNER_NETLIST=$netlist EPCORNER_TOP=$top EPCORNER_SDC=$sdc]
    set script [file join $::epcorner::top sta report.tcl]
    set text [Run $folder $log $environment [list [tool sta] -no_init -no_splash -exit $script]]
    clean $text sta $log
    return $text
}

# Simulate with ngspice
proc ::epcorner::paths::Simulate {text folder} {
    file mkdir $folder
    file copy -force [::epcorner::kit::path spiceinit] [file join $folder .spiceinit]
    ::epcorner::spit [file join $folder deck.sp] $text
    set log [file join $folder ngspice.log]
    set environment [list PDK=ihp-sg13g2 OMP_NUM_THREADS=1]
    set output [Run $folder $log $environment [list [tool ngspice] -b deck.sp]]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|warning|fatal)|simulation interrupted|timestep too small} $line]} {
            ::epcorner::fail "ngspice printed '[string trim $line]', see $log"
        }
    }
    return $output
}

# Read a Yosys netlist
# A pin tied to a constant reads as the net 1'b0 or 1'b1.
proc ::epcorner::paths::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set text [string map {\n { } \t { }} $text]
    if {![regexp {^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\s*$} $text -> module portlist body]} {
        ::epcorner::fail "netlist is not one module ending in endmodule"
    }
    set identifier {[A-Za-z_][A-Za-z0-9_$]*(?:\[[0-9]+\])?}
    set ports {}
    set instances {}
    set aliases {}
    foreach statement [split $body \;] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|inout)\s+(\w+)$} $statement -> direction name]} {
            dict set ports $name $direction
        } elseif {[regexp {^wire\s+(\[[0-9]+:[0-9]+\]\s+)?\w+$} $statement]} {
        } elseif {[regexp "^assign\\s+($identifier)\\s*=\\s*($identifier)\$" $statement -> left right]} {
            lappend aliases $left $right
        } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
            if {![regexp {^[A-Za-z_]\w*$} $cell]} {::epcorner::fail "netlist holds unmapped cell $cell ($name)"}
            if {[dict exists $instances $name]} {::epcorner::fail "netlist repeats instance $name"}
            set pins {}
            foreach connection [split $connections ,] {
                set connection [string trim $connection]
                if {[regexp {^\.(\w+)\s*\(\s*\)$} $connection -> pin]} {
                    dict set pins $pin ""
                } elseif {[regexp {^\.(\w+)\s*\(\s*1'[bh]([01])\s*\)$} $connection -> pin level]} {
                    dict set pins $pin 1'b$level
                } elseif {[regexp "^\\.(\\w+)\\s*\\(\\s*($identifier)\\s*\\)\$" $connection -> pin net]} {
                    dict set pins $pin $net
                } else {
                    ::epcorner::fail "netlist: cannot read connection '$connection' of $name"
                }
            }
            dict set instances $name [dict create cell $cell pins $pins]
        } else {
            ::epcorner::fail "netlist: cannot read '$statement'"
        }
    }
    foreach port [split $portlist ,] {
        set port [string trim $port]
        if {![dict exists $ports $port]} {::epcorner::fail "netlist port $port has no direction"}
    }
    return [dict create module $module ports $ports instances $instances aliases $aliases]
}

# Confirm the mapped cells
proc ::epcorner::paths::confirm_design {design layout roles} {
    set wanted [dict get $layout cells]
    if {[dict get $design module] ne [dict get $layout top]} {
        ::epcorner::fail "netlist module is [dict get $design module], not [dict get $layout top]"
    }
    set counts {}
    dict for {name instance} [dict get $design instances] {
        set cell [dict get $instance cell]
        if {![dict exists $wanted $cell]} {
            ::epcorner::fail "netlist instance $name is $cell, which the [dict get $layout name] design does not use"
        }
        set role [dict get $roles $cell]
        set pins [list [dict get $role clock] [dict get $role output] {*}[checked_pins $role]]
        if {[dict exists $role clear]} {lappend pins [dict get $role clear]}
        foreach pin $pins {
            if {![dict exists $instance pins $pin] || [dict get $instance pins $pin] eq ""} {
                ::epcorner::fail "netlist instance $name leaves $pin open"
            }
        }
        dict incr counts $cell
    }
    dict for {cell count} $wanted {
        set found [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        if {$found != $count} {::epcorner::fail "netlist holds $found $cell, not $count"}
    }
    dict for {port direction} [dict get $design ports] {
        if {$direction eq "inout"} {::epcorner::fail "netlist port $port is inout"}
    }
}

# Name the deck nodes
# Nets joined by assign share one node, named after the port where there is one. Constants take the supplies.
proc ::epcorner::paths::nodes {design} {
    set group {}
    set names {}
    dict for {name instance} [dict get $design instances] {
        dict for {pin net} [dict get $instance pins] {
            if {$net ne "" && $net ni {1'b0 1'b1}} {lappend names $net}
        }
    }
    lappend names {*}[dict keys [dict get $design ports]] {*}[dict get $design aliases]
    foreach net $names {dict set group $net $net}
    foreach {left right} [dict get $design aliases] {
        set from [dict get $group $left]
        set to [dict get $group $right]
        if {[dict exists [dict get $design ports] $from]} {lassign [list $to $from] from to}
        dict for {net node} $group {
            if {$node eq $from} {dict set group $net $to}
        }
    }
    set nodes [dict create 1'b0 VSS 1'b1 VDD]
    set used {vdd {} vss {} 0 {}}
    dict for {net node} $group {
        set spice [string map {[ _ ] {}} $node]
        set owner [dict get $group $net]
        if {[dict exists $used [string tolower $spice]] && [dict get $used [string tolower $spice]] ne $owner} {
            ::epcorner::fail "net $net maps onto node $spice, which is taken"
        }
        dict set used [string tolower $spice] $owner
        dict set nodes $net $spice
    }
    return $nodes
}

# Return the level each held node settles at
proc ::epcorner::paths::levels {design layout nodes} {
    set levels [dict create VSS 0 VDD 1]
    dict for {port level} [dict get $layout held] {
        if {![dict exists $design ports $port] || [dict get $design ports $port] ne "input"} {
            ::epcorner::fail "the [dict get $layout name] design holds $port, which is not an input of the netlist"
        }
        if {$level ni {0 1}} {::epcorner::fail "the [dict get $layout name] design holds $port at '$level', not 0 or 1"}
        dict set levels [dict get $nodes $port] $level
    }
    return $levels
}

# Order the flip-flop chain
# A scan flip-flop follows its scan input when its scan enable is held high, its data input otherwise.
proc ::epcorner::paths::chain {design roles levels} {
    set nodes [nodes $design]
    set drivers {}
    set selected {}
    dict for {name instance} [dict get $design instances] {
        set role [dict get $roles [dict get $instance cell]]
        if {[dict get $role kind] ne "flop"} continue
        set q [dict get $instance pins [dict get $role output]]
        if {$q eq ""} continue
        dict set drivers [dict get $nodes $q] $name
        set pin [dict get $role data]
        if {[dict exists $role scan_enable]} {
            set node [dict get $nodes [dict get $instance pins [dict get $role scan_enable]]]
            if {![dict exists $levels $node]} {::epcorner::fail "$name has its scan enable on $node, which no held input sets"}
            if {[dict get $levels $node]} {set pin [dict get $role scan_in]}
        }
        dict set selected $name $pin
    }
    set inputs {}
    dict for {port direction} [dict get $design ports] {
        if {$direction eq "input"} {dict set inputs [dict get $nodes $port] $port}
    }
    set depth {}
    set pending [dict keys $selected]
    set rounds [llength $pending]
    for {set round 0} {$round <= $rounds && [llength $pending]} {incr round} {
        set waiting {}
        foreach name $pending {
            set node [dict get $nodes [dict get $design instances $name pins [dict get $selected $name]]]
            if {[dict exists $inputs $node]} {
                dict set depth $name [dict create depth 0 data [dict get $inputs $node]]
            } elseif {[dict exists $drivers $node] && [dict exists $depth [dict get $drivers $node]]} {
                set driver [dict get $drivers $node]
                dict set depth $name [dict create depth [expr {[dict get $depth $driver depth] + 1}] \
                    data [dict get $depth $driver data]]
            } else {
                lappend waiting $name
            }
        }
        set pending $waiting
    }
    if {[llength $pending]} {::epcorner::fail "netlist is not a chain from one input: [join $pending {, }]"}
    return [dict create nodes $nodes drivers $drivers depth $depth selected $selected]
}

# Trace the clock from its port to every flip-flop
# A flip-flop takes the clock straight from the port or from the output of a gate that does.
proc ::epcorner::paths::clocking {design roles nodes clockport} {
    set source [dict get $nodes $clockport]
    set gates {}
    dict for {name instance} [dict get $design instances] {
        set role [dict get $roles [dict get $instance cell]]
        if {[dict get $role kind] ne "gate"} continue
        set clock [dict get $nodes [dict get $instance pins [dict get $role clock]]]
        if {$clock ne $source} {::epcorner::fail "clock gate $name is clocked from $clock, not from $clockport"}
        set output [dict get $nodes [dict get $instance pins [dict get $role output]]]
        dict set gates $output [dict create name $name pin $name/[dict get $role output]]
    }
    set flops {}
    dict for {name instance} [dict get $design instances] {
        set role [dict get $roles [dict get $instance cell]]
        if {[dict get $role kind] ne "flop"} continue
        set clock [dict get $nodes [dict get $instance pins [dict get $role clock]]]
        if {$clock eq $source} {
            dict set flops $name ""
        } elseif {[dict exists $gates $clock]} {
            dict set flops $name [dict get $gates $clock name]
        } else {
            ::epcorner::fail "$name is not clocked from $clockport or a clock gate"
        }
    }
    return [dict create gates $gates flops $flops]
}

# List the expected paths
# A pin tied to a constant carries no check, as in OpenSTA.
# With tables (cell -> table key -> table, as liberty::read gives them), a check is
# expected only where the library holds its table; a table left out has no check.
proc ::epcorner::paths::expected_paths {design roles {tables {}}} {
    set expected {}
    dict for {name instance} [dict get $design instances] {
        set cell [dict get $instance cell]
        set role [dict get $roles $cell]
        set clock [dict get $role clock]
        foreach pin [checked_pins $role] {
            if {[dict get $instance pins $pin] in {1'b0 1'b1}} continue
            foreach section {setup hold} {
                foreach edge {rise fall} {
                    if {![Holds $tables $cell "$pin|$clock|${section}_rising|${edge}_constraint"]} continue
                    lappend expected [list $section $name/$pin $edge]
                }
            }
        }
        if {[dict exists $role clear]} {
            set clear [dict get $role clear]
            foreach section {recovery removal} {
                if {![Holds $tables $cell "$clear|$clock|${section}_rising|rise_constraint"]} continue
                lappend expected [list $section $name/$clear rise]
            }
        }
    }
    dict for {port direction} [dict get $design ports] {
        if {$direction ne "output"} continue
        foreach section {setup hold} {
            foreach edge {rise fall} {lappend expected [list $section $port $edge]}
        }
    }
    return [lsort $expected]
}

# Test that a library holds a table; with no tables given, every table is taken as held
proc ::epcorner::paths::Holds {tables cell key} {
    if {![dict size $tables]} {return 1}
    if {![dict exists $tables $cell]} {::epcorner::fail "the library holds no cell $cell"}
    return [dict exists $tables $cell $key]
}

# Match report and netlist
proc ::epcorner::paths::confirm_report {report expected} {
    set found {}
    foreach path [dict get $report paths] {
        lappend found [list [dict get $path section] [dict get $path endpin] [dict get $path edge]]
    }
    set found [lsort $found]
    if {$found ne $expected} {
        set missing {}
        foreach item $expected {if {$item ni $found} {lappend missing $item}}
        set extra {}
        foreach item $found {if {$item ni $expected} {lappend extra $item}}
        ::epcorner::fail "report paths do not match the netlist: missing {$missing}, unexpected {$extra}, [llength $found] found"
    }
}

# Parse the OpenSTA report
proc ::epcorner::paths::parse_report {text} {
    set sections {setup hold recovery removal nets end}
    set lines [split [string map {\r {}} $text] \n]
    set section ""
    set seen {}
    set block {}
    set paths {}
    set nets {}
    set number 0
    foreach line [concat $lines [list "section eof"]] {
        incr number
        if {[regexp -nocase {warning|error} $line]} {
            ::epcorner::fail "report line $number: [string trim $line]"
        }
        set starts [expr {[regexp {^section (\S+)$} $line -> next] || [string match "Startpoint: *" $line] || [string match "Net *" $line]}]

        # Let a check with no table report nothing; the expected paths catch a real gap
        set empty [expr {[string trim $line] eq "No paths found."}]
        if {($starts || $empty) && [llength $block]} {
            if {$section eq "nets"} {
                lappend nets {*}[parse_net $block]
            } else {
                set path [parse_path $block]
                dict set path section $section
                lappend paths $path
            }
            set block {}
        }
        if {$empty && $section in {setup hold recovery removal}} continue
        if {[regexp {^section (\S+)$} $line -> next]} {
            set position [lsearch -exact $sections $next]
            if {$next eq "eof"} break
            if {$position < 0} {::epcorner::fail "report line $number: unknown section $next"}
            if {$position != [llength $seen]} {
                ::epcorner::fail "report line $number: section $next out of order after {$seen}"
            }
            lappend seen $next
            set section $next
            continue
        }
        if {$section eq "end"} {
            if {[string trim $line] ne ""} {::epcorner::fail "report line $number: text after the end: $line"}
            continue
        }
        if {$section eq ""} {
            if {[string trim $line] ne ""} {::epcorner::fail "report line $number: text before the first section: $line"}
            continue
        }
        if {![llength $block] && [string trim $line] eq ""} continue
        if {![llength $block] && !$starts} {
            ::epcorner::fail "report line $number: cannot read '$line'"
        }
        lappend block [list $number $line]
    }
    if {$seen ne $sections} {
        ::epcorner::fail "report sections {$seen} are not {$sections}: the report is cut short"
    }
    return [dict create paths $paths nets $nets]
}

# Split a report line
proc ::epcorner::paths::Step {line} {
    variable number
    if {[regexp "^\\s*($number)\\s+($number) (\[ ^v\]) (\\S.*)\$" $line -> delay time edge text]} {
        return [list $delay $time $edge [string trim $text]]
    }
    if {[regexp "^\\s*($number) (\[ ^v\]) (\\S.*)\$" $line -> time edge text]} {
        return [list "" $time $edge [string trim $text]]
    }
    return {}
}

# Parse one reported path
proc ::epcorner::paths::parse_path {block} {
    set path [dict create launch "" steps {}]
    set phase head
    set heads {Startpoint start Endpoint end {Path Group} group {Path Type} type}
    set previous ""
    foreach item $block {
        lassign $item number line
        set fail [list ::epcorner::fail "report line $number: cannot read '$line'"]
        switch -- $phase {
            head {
                if {[llength $heads]} {
                    lassign $heads label key
                    if {![regexp "^$label: (\\S+)(?: \\((.*)\\))?\$" $line -> value kind]} {{*}$fail}
                    dict set path $key $value
                    if {$key in {start end}} {dict set path ${key}kind $kind}
                    set heads [lrange $heads 2 end]
                } elseif {[string trim $line] eq ""} {
                } elseif {[regexp {^\s+Delay\s+Time\s+Description$} $line]} {
                    set phase columns
                } else {{*}$fail}
            }
            columns {
                if {![regexp {^-+$} $line]} {{*}$fail}
                set phase arrival
            }
            arrival {
                set step [Step $line]
                if {![llength $step]} {{*}$fail}
                lassign $step delay time edge text
                if {$text eq "data arrival time"} {
                    if {$delay ne "" || $previous eq "" || abs($time - $previous) > 2e-4} {{*}$fail}
                    dict set path arrival $time
                    set phase gap
                    continue
                }
                if {$delay eq ""} {{*}$fail}
                if {$previous ne "" && abs($previous + $delay - $time) > 2e-4} {
                    ::epcorner::fail "report line $number: time $time is not $previous plus $delay"
                }
                if {[regexp {^clock (\S+) \((rise|fall) edge\)$} $text -> clock clockedge]} {
                    if {$previous ne "" || $clockedge ne "rise"} {{*}$fail}
                    dict set path clock $clock
                    dict set path origin $time
                } elseif {$previous eq ""} {
                    {*}$fail
                } elseif {[regexp {^clock network delay \((ideal|propagated)\)$|^clock source latency$} $text]} {
                } elseif {$text eq "input external delay"} {
                } elseif {[regexp {^(\S+) \(([^() ]+)\)$} $text -> pin kind]} {
                    if {$edge eq " "} {{*}$fail}
                    dict lappend path steps [dict create pin $pin kind $kind edge $edge time $time]
                } else {{*}$fail}
                set previous $time
            }
            gap {
                if {[string trim $line] ne ""} {{*}$fail}
                set phase required
                set previous ""
            }
            required {
                set step [Step $line]
                if {![llength $step]} {{*}$fail}
                lassign $step delay time edge text
                set added [expr {$delay eq "" ? "0" : $delay}]
                if {$previous ne "" && abs($previous + $added - $time) > 2e-4} {
                    ::epcorner::fail "report line $number: time $time is not $previous plus $delay"
                }
                if {$text eq "data required time"} {
                    if {$delay ne "" || $previous eq ""} {{*}$fail}
                    dict set path required $time
                    set phase rule
                } elseif {[regexp {^clock (\S+) \((rise|fall) edge\)$} $text]} {
                    if {$previous ne ""} {{*}$fail}
                    dict set path capture_origin $time
                } elseif {$previous eq ""} {
                    {*}$fail
                } elseif {[regexp {^clock network delay \((ideal|propagated)\)$|^clock source latency$|^clock reconvergence pessimism$|^output external delay$} $text]} {
                } elseif {[regexp {^library (setup|hold|recovery|removal) time$} $text -> kind]} {
                    dict set path check $kind
                    dict set path margin $delay
                } elseif {[regexp {^(\S+) \(([^() ]+)\)$} $text -> pin]} {
                    if {$edge eq " "} {{*}$fail}
                    dict set path capture $pin
                    dict set path capture_time $time
                } else {{*}$fail}
                set previous $time
            }
            rule {
                if {![regexp {^-+$} $line]} {{*}$fail}
                set phase summary
                set summary {required arrival rule slack}
            }
            summary {
                set expect [lindex $summary 0]
                set summary [lrange $summary 1 end]
                set step [Step $line]
                switch -- $expect {
                    required {
                        if {[lindex $step 3] ne "data required time" || [lindex $step 1] != [dict get $path required]} {{*}$fail}
                    }
                    arrival {
                        if {[lindex $step 3] ne "data arrival time" || abs([lindex $step 1]) != abs([dict get $path arrival])} {{*}$fail}
                    }
                    rule {
                        if {![regexp {^-+$} $line]} {{*}$fail}
                    }
                    slack {
                        if {![regexp {^slack \((MET|VIOLATED)\)$} [lindex $step 3] -> status] || [lindex $step 0] ne ""} {{*}$fail}
                        dict set path slack [lindex $step 1]
                        dict set path status $status
                        set phase done
                    }
                }
            }
            done {
                if {[string trim $line] ne ""} {{*}$fail}
            }
        }
    }
    if {$phase ne "done"} {
        ::epcorner::fail "report path ending at line [lindex $block end 0] is cut short"
    }
    return [Summarise $path [lindex $block 0 0]]
}

# Summarise a parsed path
proc ::epcorner::paths::Summarise {path number} {
    set steps [dict get $path steps]
    if {![llength $steps]} {::epcorner::fail "report path at line $number has no pin"}
    set last [lindex $steps end]
    dict set path endpin [dict get $last pin]
    dict set path edge [expr {[dict get $last edge] eq "^" ? "rise" : "fall"}]
    dict set path delay [expr {[dict get $path arrival] - [dict get $path origin]}]
    if {[dict get $path endkind] eq "output port clocked by [dict get $path clock]"} {
        dict set path check output
    }
    if {![dict exists $path check]} {::epcorner::fail "report path at line $number names no check"}
    set slack [expr {[dict get $path type] eq "max" ? [dict get $path required] - [dict get $path arrival] \
        : [dict get $path arrival] - [dict get $path required]}]
    if {abs($slack - [dict get $path slack]) > 2e-4} {
        ::epcorner::fail "report path at line $number: slack [dict get $path slack] does not follow from its times"
    }
    # Split the launch clock path from the data path
    if {[dict get $path startkind] ne "input port clocked by [dict get $path clock]"} {
        set start [dict get $path start]
        set index [lsearch -exact [lmap step $steps {dict get $step pin}] $start/CLK]
        if {$index < 0 || $index + 1 >= [llength $steps] || [dict get [lindex $steps $index+1] pin] ne "$start/Q"} {
            ::epcorner::fail "report path at line $number does not launch from $start/CLK through $start/Q"
        }
        dict set path launch $start
        dict set path latency [expr {[dict get [lindex $steps $index] time] - [dict get $path origin]}]
    }
    if {[dict exists $path capture]} {
        dict set path capture_latency [expr {[dict get $path capture_time] - [dict get $path capture_origin]}]
    }
    set endpin [dict get $path endpin]
    if {[dict get $path check] ne "output" && [string first [dict get $path end]/ $endpin] != 0} {
        ::epcorner::fail "report path at line $number ends at $endpin, not at a pin of [dict get $path end]"
    }
    return $path
}

# Parse one reported net
proc ::epcorner::paths::parse_net {block} {
    variable number
    set first [lindex $block 0]
    if {![regexp {^Net (\S+)$} [lindex $first 1] -> name]} {
        ::epcorner::fail "report line [lindex $first 0]: cannot read '[lindex $first 1]'"
    }
    set wire ""
    foreach item [lrange $block 1 end] {
        lassign $item line text
        if {[regexp "^ Wire capacitance: ($number)\$" $text -> wire]} {
        } elseif {[regexp "^ (Pin|Total) capacitance: ${number}(-$number)?\$" $text]} {
        } elseif {[regexp {^ Number of (drivers|loads|pins): [0-9]+$} $text]} {
        } elseif {[regexp {^(Driver|Load) pins$} $text] || [string trim $text] eq ""} {
        } elseif {[regexp "^ \\S+ (input|output) (port|\\(\\S+\\))( pin)?( ${number}(-$number)?)?\$" $text]} {
        } else {
            ::epcorner::fail "report line $line: cannot read '$text'"
        }
    }
    if {$wire eq ""} {::epcorner::fail "report net $name has no wire capacitance"}
    if {$wire != 0} {
        ::epcorner::fail "report net $name has wire capacitance $wire, which the deck does not model"
    }
    return [list $name]
}

# Read the constraints
proc ::epcorner::paths::read_sdc {path} {
    set child [interp create -safe]
    try {
        foreach command {set_units create_clock set_clock_transition set_propagated_clock set_input_transition
                set_input_delay set_output_delay set_load get_ports get_clocks} {
            $child alias $command ::epcorner::paths::Sdc $command
        }
        variable sdc [dict create clocks {} transitions {} delays {} loads {} outputs {}]
        $child eval [::epcorner::slurp $path]
    } on error message {
        ::epcorner::fail "SDC $path: $message"
    } finally {
        interp delete $child
    }
    variable sdc
    if {![dict exists $sdc timescale]} {::epcorner::fail "SDC $path sets no units"}
    if {[dict size [dict get $sdc clocks]] != 1} {::epcorner::fail "SDC $path must define one clock"}

    # Reject a clock transition OpenSTA would not use
    dict for {clock settings} [dict get $sdc clocks] {
        if {[dict get $settings propagated] && [dict exists $settings transition]} {
            ::epcorner::fail "SDC $path sets a transition on propagated clock $clock, which OpenSTA ignores; set an input transition on its port"
        }
    }
    return $sdc
}

# Record an SDC command
proc ::epcorner::paths::Sdc {command args} {
    variable sdc
    switch -- $command {
        get_ports - get_clocks {
            if {[llength $args] != 1} {error "$command takes one list"}
            return [list $command {*}[lindex $args 0]]
        }
        set_units {
            set scales {time {ns 1e-9 ps 1e-12} capacitance {pF 1e-12 fF 1e-15}}
            foreach {option value} $args {
                set kind [string range $option 1 end]
                if {![dict exists $scales $kind] || ![dict exists [dict get $scales $kind] $value]} {
                    error "set_units $option $value is not read"
                }
                dict set sdc ${kind}scale [dict get $scales $kind $value]
            }
            if {![dict exists $sdc timescale] || ![dict exists $sdc capacitancescale]} {
                error "set_units must give -time and -capacitance"
            }
        }
        create_clock {
            set options [Options $args {-name -period -waveform} 1]
            set ports [Objects get_ports [lindex [dict get $options targets] 0]]
            set period [dict get $options -period]
            set waveform [expr {[dict exists $options -waveform] ? [dict get $options -waveform] : [list 0 [expr {$period / 2.0}]]}]
            set name [expr {[dict exists $options -name] ? [dict get $options -name] : [lindex $ports 0]}]
            if {[llength $ports] != 1 || [llength $waveform] != 2} {error "create_clock needs one port and two edges"}
            dict set sdc clocks $name [dict create port [lindex $ports 0] period $period waveform $waveform propagated 0]
        }
        set_propagated_clock {
            set options [Options $args {} 1]
            foreach clock [Objects get_clocks [lindex [dict get $options targets] 0]] {
                if {![dict exists $sdc clocks $clock]} {error "set_propagated_clock names unknown clock $clock"}
                dict set sdc clocks $clock propagated 1
            }
        }
        set_clock_transition {
            set options [Options $args {} 2]
            lassign [dict get $options targets] value clocks
            foreach clock [Objects get_clocks $clocks] {
                if {![dict exists $sdc clocks $clock]} {error "set_clock_transition names unknown clock $clock"}
                dict set sdc clocks $clock transition $value
            }
        }
        set_input_transition - set_load {
            set options [Options $args {} 2]
            lassign [dict get $options targets] value ports
            set key [dict get {set_input_transition transitions set_load loads} $command]
            foreach port [Objects get_ports $ports] {dict set sdc $key $port $value}
        }
        set_input_delay - set_output_delay {
            set options [Options $args {-clock} 2]
            lassign [dict get $options targets] value ports
            set key [dict get {set_input_delay delays set_output_delay outputs} $command]
            foreach port [Objects get_ports $ports] {
                dict set sdc $key $port [dict create value $value clock [dict get $options -clock]]
            }
        }
    }
    return
}

# Split SDC arguments
proc ::epcorner::paths::Options {words known count} {
    set options {}
    set targets {}
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[string match -* $word] && ![string is double -strict $word]} {
            if {$word ni $known} {error "option $word is not read"}
            dict set options $word [lindex $words [incr index]]
        } else {
            lappend targets $word
        }
    }
    if {[llength $targets] != $count} {error "expected $count arguments, found {$targets}"}
    foreach key [dict keys $options] {
        if {$key in {-period} && ![string is double -strict [dict get $options $key]]} {error "$key is not a number"}
    }
    foreach value [lrange $targets 0 end-1] {
        if {![string is double -strict $value]} {error "'$value' is not a number"}
    }
    dict set options targets $targets
    return $options
}

# Unwrap an object list
proc ::epcorner::paths::Objects {kind value} {
    if {[lindex $value 0] ne $kind} {error "expected \[$kind ...\], found '$value'"}
    return [lrange $value 1 end]
}

# Read the Liberty thresholds
# Attributes the header leaves out take the Liberty defaults, as OpenSTA does.
proc ::epcorner::paths::read_header {text} {
    set end [string first "cell (" $text]
    if {$end < 0} {set end [string first "cell(" $text]}
    if {$end < 0} {::epcorner::fail "Liberty holds no cell group"}
    set head [string range $text 0 $end]
    set defaults {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    }
    set header {}
    dict for {key default} $defaults {
        if {[regexp "(?n)^\\s*$key\\s*:\\s*\"?(\[^\";\]+?)\"?\\s*;" $head -> value]} {
            if {![::epcorner::is_number $value]} {::epcorner::fail "Liberty $key is not a number: $value"}
            dict set header $key $value
        } else {
            dict set header $key $default
        }
    }
    return $header
}

# Plan the input edges
proc ::epcorner::paths::stimulus {design layout roles constraints header} {
    set clock [lindex [dict keys [dict get $constraints clocks]] 0]
    set settings [dict get $constraints clocks $clock]
    set scale [dict get $constraints timescale]
    set period [expr {[dict get $settings period] * $scale}]
    set rise [expr {[lindex [dict get $settings waveform] 0] * $scale}]
    set fall [expr {[lindex [dict get $settings waveform] 1] * $scale}]
    set clockport [dict get $settings port]

    # Ramp the clock as OpenSTA does
    # A propagated clock starts from its port's input transition. OpenSTA applies set_clock_transition to an ideal clock only.
    if {[dict get $settings propagated]} {
        if {![dict exists $constraints transitions $clockport]} {
            ::epcorner::fail "SDC sets no input transition on $clockport, which propagated clock $clock ramps with"
        }
        set clockramp [dict get $constraints transitions $clockport]
    } else {
        if {![dict exists $settings transition]} {::epcorner::fail "SDC sets no clock transition"}
        set clockramp [dict get $settings transition]
    }

    # Trace the clock and the data
    set nodes [nodes $design]
    set levels [levels $design $layout $nodes]
    set chain [chain $design $roles $levels]
    set clocking [clocking $design $roles $nodes $clockport]
    set stages [dict size [dict get $chain depth]]

    # Find the data, reset and held inputs
    set reset {}
    dict for {name instance} [dict get $design instances] {
        set role [dict get $roles [dict get $instance cell]]
        if {[dict get $role kind] ne "flop"} continue
        set node [dict get $chain nodes [dict get $instance pins [dict get $role clear]]]
        foreach port [dict keys [dict get $design ports]] {
            if {[dict get $chain nodes $port] eq $node} {lappend reset $port}
        }
    }
    set reset [lsort -unique $reset]
    set data [lsort -unique [lmap item [dict values [dict get $chain depth]] {dict get $item data}]]
    if {[llength $reset] != 1 || [llength $data] != 1} {
        ::epcorner::fail "netlist needs one reset and one data input, found {$reset} and {$data}"
    }
    set held [dict get $layout held]
    dict for {port direction} [dict get $design ports] {
        if {$direction ne "input" || $port in [list $clockport $data $reset] || [dict exists $held $port]} continue
        ::epcorner::fail "input port $port has no planned drive in the [dict get $layout name] design"
    }
    foreach port [list $data $reset {*}[dict keys $held]] {
        if {$port eq $clockport} {::epcorner::fail "clock port $port is also planned as a data input"}
        foreach key {transitions delays} {
            if {![dict exists $constraints $key $port]} {::epcorner::fail "SDC sets no [string range $key 0 end-1] on $port"}
        }
        if {[dict get $constraints delays $port clock] ne $clock} {::epcorner::fail "SDC delays $port from another clock"}
    }

    # Open every clock gate
    dict for {output gate} [dict get $clocking gates] {
        set name [dict get $gate name]
        set instance [dict get $design instances $name]
        set role [dict get $roles [dict get $instance cell]]
        set open {}
        foreach key {enable test} {
            set node [dict get $nodes [dict get $instance pins [dict get $role $key]]]
            if {[dict exists $levels $node] && [dict get $levels $node]} {lappend open [dict get $role $key]}
        }
        if {![llength $open]} {
            ::epcorner::fail "clock gate $name never opens: no held input raises [dict get $role enable] or [dict get $role test]"
        }
    }

    # Hold reset until after edge 1, then alternate the data so that every stage toggles on the last two edges
    set last [expr {$stages + 2}]
    set edges {}
    for {set k 1} {$k <= $last} {incr k} {
        lappend edges [expr {$k * $period + $rise}]
    }
    set clockedges {}
    for {set k 1} {$k <= $last + 1} {incr k} {
        lappend clockedges [list [expr {$k * $period + $rise}] 1] [list [expr {$k * $period + $fall}] 0]
    }
    set clockedges [lsort -real -index 0 $clockedges]
    set datadelay [expr {[dict get $constraints delays $data value] * $scale}]
    set resetdelay [expr {[dict get $constraints delays $reset value] * $scale}]
    set dataedges {}
    for {set k 1} {$k < $last} {incr k} {
        lappend dataedges [list [expr {[lindex $edges $k-1] + $datadelay}] [expr {$k % 2}]]
    }
    set resetedges [list [list [expr {[lindex $edges 0] + $resetdelay}] 1]]
    set drives [list \
        $clockport [dict create edges $clockedges transition [expr {$clockramp * $scale}]] \
        $data [dict create edges $dataedges transition [expr {[dict get $constraints transitions $data] * $scale}]] \
        $reset [dict create edges $resetedges transition [expr {[dict get $constraints transitions $reset] * $scale}]]]

    # Set each held input with the reset, so that a gate opens before edge 2
    dict for {port level} $held {
        set time [expr {[lindex $edges 0] + [dict get $constraints delays $port value] * $scale}]
        dict set drives $port [dict create edges [list [list $time $level]] \
            transition [expr {[dict get $constraints transitions $port] * $scale}]]
    }
    return [dict create chain $chain clocking $clocking period $period edges $edges first [expr {$stages + 1}] \
        end [expr {[lindex $edges end] + $period}] drives $drives clock $clockport data $data reset $reset held $held]
}

# Write a ramp source
proc ::epcorner::paths::pwl {edges transition header} {
    set vdd [dict get [Criteria] vdd]
    set points [list 0 0]
    set level 0
    set previous 0
    foreach edge $edges {
        lassign $edge time value
        if {$value == $level} continue
        set direction [expr {$value ? "rise" : "fall"}]
        set span [expr {([dict get $header slew_upper_threshold_pct_$direction] - [dict get $header slew_lower_threshold_pct_$direction]) / 100.0}]
        set ramp [expr {$transition * [dict get $header slew_derate_from_library] / $span}]
        set threshold [expr {[dict get $header input_threshold_pct_$direction] / 100.0}]
        set before [expr {$value ? $threshold * $ramp : (1.0 - $threshold) * $ramp}]
        set start [expr {$time - $before}]
        if {$start <= $previous} {::epcorner::fail "input ramps overlap at [::epcorner::num $time] s"}
        lappend points $start [expr {$level * $vdd}] [expr {$start + $ramp}] [expr {$value * $vdd}]
        set previous [expr {$start + $ramp}]
        set level $value
    }
    return "PWL([join [lmap {time volts} $points {format "%.6g %.6g" $time $volts}] { }])"
}

# Build the deck
proc ::epcorner::paths::deck {design roles constraints header plan} {
    set criteria [Criteria]
    set vdd [dict get $criteria vdd]
    set step [format %.6g [dict get $criteria max_step]]
    set chain [dict get $plan chain]
    set nodes [dict get $chain nodes]
    set lines [list "* [dict get $design module] at transistor level" "" \
        ".lib cornerMOSlv.lib [dict get $criteria process_section]" ".temp [dict get $criteria temperature]" \
        ".option reltol=[dict get $criteria reltol] trtol=[dict get $criteria trtol]" "" \
        "* Hold ngspice to one thread: it starts two OpenMP threads unless num_threads says otherwise" \
        ".option num_threads=1" ""]

    # Write each cell through the threshold-shift layer at zero, as the library was characterised
    set cells [lsort -unique [lmap instance [dict values [dict get $design instances]] {dict get $instance cell}]]
    foreach cell $cells {
        lappend lines [string trimright [::epcorner::variant::netlist $cell {}]] ""
    }
    lappend lines "* Supplies" "VVDD VDD 0 $vdd" "VVSS VSS 0 0" "" "* Inputs"

    # Drive the inputs with ramps
    dict for {port drive} [dict get $plan drives] {
        lappend lines "V[dict get $nodes $port] [dict get $nodes $port] 0 [pwl [dict get $drive edges] [dict get $drive transition] $header]"
    }

    # Place the cells without multipliers
    lappend lines "" "* Cells"
    foreach name [lsort [dict keys [dict get $design instances]]] {
        set cell [dict get $design instances $name cell]
        set pins [dict get $design instances $name pins]
        set words [list X[string map {[ _ ] {}} $name]]
        foreach port [dict get [::epcorner::kit::subckt $cell] ports] {
            if {$port in {VDD VSS}} {
                lappend words $port
            } elseif {![dict exists $pins $port]} {
                ::epcorner::fail "$name has no pin $port"
            } elseif {[dict get $pins $port] eq ""} {
                lappend words open_[string map {[ _ ] {}} $name]_$port
            } else {
                lappend words [dict get $nodes [dict get $pins $port]]
            }
        }
        lappend lines [join [concat $words $cell]]
    }

    # Load the outputs
    lappend lines "" "* Output loads"
    dict for {port direction} [dict get $design ports] {
        if {$direction ne "output"} continue
        if {![dict exists $constraints loads $port]} {::epcorner::fail "SDC sets no load on $port"}
        set farads [expr {[dict get $constraints loads $port] * [dict get $constraints capacitancescale]}]
        lappend lines "C[dict get $nodes $port] [dict get $nodes $port] 0 [format %.6g $farads]"
    }

    # Measure the clock edges
    lappend lines "" "* Measures"
    set measures {}
    set first [dict get $plan first]
    set clocknode [dict get $nodes [dict get $plan clock]]
    set trigger [format %.6g [expr {$vdd * [dict get $header input_threshold_pct_rise] / 100.0}]]
    foreach k [list $first [expr {$first + 1}]] {
        set name clock$k
        dict set measures $name [dict create kind clock edge $k]
        lappend lines ".meas tran $name when v($clocknode)=$trigger rise=$k"
    }

    # Measure each flip-flop output
    dict for {node driver} [dict get $chain drivers] {
        set depth [dict get $chain depth $driver depth]
        foreach edge {rise fall} {
            set k [launch_edge $first $depth $edge]
            set from [format %.6g [lindex [dict get $plan edges] $k-1]]
            set level [format %.6g [expr {$vdd * [dict get $header output_threshold_pct_$edge] / 100.0}]]
            set name [string tolower "q_${node}_$edge"]
            dict set measures $name [dict create kind output node $node edge $edge driver $driver clock $k]
            lappend lines ".meas tran $name trig v($clocknode) val=$trigger rise=$k targ v($node) val=$level $edge=1 td=$from"
        }
    }

    # Measure each gate output on the first measured edge
    dict for {node gate} [dict get $plan clocking gates] {
        set from [format %.6g [lindex [dict get $plan edges] $first-1]]
        set level [format %.6g [expr {$vdd * [dict get $header output_threshold_pct_rise] / 100.0}]]
        set name [string tolower "gate_${node}_rise"]
        dict set measures $name [dict create kind output node $node edge rise driver [dict get $gate name] clock $first]
        lappend lines ".meas tran $name trig v($clocknode) val=$trigger rise=$first targ v($node) val=$level rise=1 td=$from"
    }

    # Measure each gate output over edge 1, before the held inputs open it
    dict for {node gate} [dict get $plan clocking gates] {
        set from [lindex [dict get $plan edges] 0]
        set to [expr {$from + [dict get $plan period] / 2.0}]
        set name [string tolower "gate_${node}_closed"]
        dict set measures $name [dict create kind closed node $node driver [dict get $gate name] \
            limit [expr {[dict get $criteria keep_band] * $vdd}]]
        lappend lines ".meas tran $name max v($node) from=[format %.6g $from] to=[format %.6g $to]"
    }
    lappend lines "" ".tran $step [format %.6g [dict get $plan end]] 0 $step" ".end"
    return [dict create text "[join $lines \n]\n" measures $measures]
}

# Find the launching edge
proc ::epcorner::paths::launch_edge {first depth edge} {
    foreach k [list $first [expr {$first + 1}]] {
        set value [expr {($k - $depth - 1) % 2}]
        if {($edge eq "rise") == $value} {return $k}
    }
}

# Read the measures
proc ::epcorner::paths::parse_measures {text measures} {
    variable number
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^(\\w+)\\s*=\\s*($number)(\\s|\$)" [string trim $line] -> name value] && [dict exists $measures $name]} {
            if {[dict exists $values $name]} {::epcorner::fail "ngspice printed measure $name twice"}
            dict set values $name $value
        }
    }
    foreach name [dict keys $measures] {
        if {![dict exists $values $name]} {::epcorner::fail "ngspice measure $name failed or is missing"}
        if {![::epcorner::is_number [dict get $values $name]]} {::epcorner::fail "ngspice measure $name is not a number"}
    }
    return [dict create values $values measures $measures]
}

# Check the measured delays
proc ::epcorner::paths::crossings {values plan} {
    set measures [dict get $values measures]
    set values [dict get $values values]
    set period [dict get $plan period]
    set first [dict get $plan first]
    foreach k [list $first [expr {$first + 1}]] {
        set time [dict get $values clock$k]
        set nominal [lindex [dict get $plan edges] $k-1]
        if {abs($time - $nominal) > 1e-12} {
            ::epcorner::fail "simulated clock edge $k at [::epcorner::num $time] s, planned at [::epcorner::num $nominal] s"
        }
    }
    set result {}
    dict for {name measure} $measures {
        if {[dict get $measure kind] eq "closed" && [dict get $values $name] > [dict get $measure limit]} {
            ::epcorner::fail "clock gate [dict get $measure driver] let clock edge 1 through before it was enabled: [dict get $measure node] reached [::epcorner::num [dict get $values $name]] V"
        }
        if {[dict get $measure kind] ne "output"} continue
        set delay [dict get $values $name]
        set driver [dict get $measure driver]
        set edge [dict get $measure edge]
        if {$delay <= 0 || $delay >= $period / 2.0} {
            ::epcorner::fail "$driver output [dict get $measure node] $edge [::epcorner::num $delay] s after clock edge [dict get $measure clock] is not within half a period"
        }
        dict set result [list [dict get $measure node] $edge] [dict create delay $delay driver $driver edge [dict get $measure clock]]
    }
    return $result
}

# Command line: time one design on a scope's library and fail on any miss
proc ::epcorner::paths::command {arguments} {
    variable limit
    lassign [::epcorner::cli::Options $arguments {scope ci build build corner tt design shift}] options
    dict with options {}
    set layout [layout $design]

    # Name the run before it starts
    set words "bin/epcorner paths --scope $scope"
    if {$design ne "shift"} {append words " --design $design"}
    set made [::epcorner::report::heading $words]
    set library [file join $build liberty $scope $corner.lib]
    set folder [file join $build paths $scope]
    set name paths.$corner.md
    if {$design ne "shift"} {
        set folder [file join $folder $design]
        set name paths.$design.$corner.md
    }
    set result [check $library [file join $folder $corner] $design]

    # Write the report
    set table [list "| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |" "|---|---|---|---|---|"]
    dict for {path row} [dict get $result paths] {
        lappend table [format "| %s | %.1f | %.1f | %+.2f | %s |" $path [dict get $row sta_ps] \
            [dict get $row ngspice_ps] [dict get $row error_pct] [dict get $row result]]
    }
    set verdict [expr {[dict get $result result] eq "pass" ? "pass" : "FAIL"}]
    if {$design eq "shift"} {
        set lines [list "# Timed paths of the shift register" "" \
            "Library $library, mapped by Yosys, timed by OpenSTA and simulated at transistor level in ngspice. Each clock-to-capture delay must agree within $limit %." "" \
            {*}$table]
        foreach note [dict get $result notes] {lappend lines "" "Not compared: $note."}
        lappend lines "" "Result: $verdict."
    } else {
        set lines [Report $layout $library $result $table $verdict]
    }
    set path [file join $build reports $scope $name]
    ::epcorner::spit $path [::epcorner::report::headed "[join $lines \n]\n" $made]
    ::epcorner::say "paths: wrote $path"
    if {[dict get $result result] ne "pass"} {::epcorner::fail "timed paths miss their bound"}
}

# Write the report of a design behind a clock gate
proc ::epcorner::paths::Report {layout library result table verdict} {
    variable limit
    set top [dict get $layout top]
    set text [::epcorner::slurp $library]
    set comment [expr {[regexp {(?n)^\s*comment\s*:\s*"([^"]*)"} $text -> value] ? $value : "no comment"}]
    set digest [string range [lindex [exec sha256sum $library] 0] 0 11]
    set cells [join [lmap item [dict get $result cells] {join $item " "}] " and "]
    set plan [dict get $result plan]
    set lines [list "# Timed paths of the [dict get $layout title]" "" \
        "The design is sta/$top.v, constrained by sta/$top.sdc. Yosys mapped it onto the library $library (\"$comment\", sha256 $digest...), which gives $cells. OpenSTA timed the mapped netlist, and ngspice simulated the same netlist with the kit's cell netlists through the threshold-shift layer at zero. Each clock-to-capture delay and the clock latency through the gate must agree within $limit %." "" \
        "Result: $verdict." ""]

    # Describe the stimulus
    set raised {}
    set low {}
    dict for {port level} [dict get $plan held] {
        if {$level} {lappend raised $port} else {lappend low $port}
    }
    set sentence "In ngspice, [join [list [dict get $plan reset] {*}$raised] { and }] rise just after the first clock edge"
    if {[llength $low]} {append sentence ", [join $low { and }] stay low"}
    append sentence ", and [dict get $plan data] alternates from then on. The delays are taken on clock edges [dict get $plan first] and [expr {[dict get $plan first] + 1}], where every stage toggles."
    lappend lines "## Stimulus" "" $sentence ""

    # Explain the clock latency
    lappend lines "## Clock latency" "" \
        "Every delay runs from the 50 % crossing of [dict get $plan clock] at the port, so the launch side counts the gate's CLK to GCLK delay, as OpenSTA's data arrival time does. The capture side of each check takes the same gate arc. The clock rows below hold OpenSTA's latency at the gate output against the simulated CLK to GCLK delay. OpenSTA takes the late latency for the launch of a setup path and the capture of a hold or removal path, and the early latency for the others." "" \
        "These rows are gated like the paths. The latency depends on the CLK pin capacitance of the flops behind the gate, which the library states as the charge drawn from the start of an edge to its 50 % crossing, the load that the gate's 50 % delay sees. OpenSTA loads the early latency with the least value of each pin's capacitance range and the late one with the greatest." "" \
        "| clock | OpenSTA (ps) | ngspice (ps) | error (%) | within $limit % |" "|---|---|---|---|---|"
    dict for {name row} [dict get $result clocks] {
        lappend lines [format "| %s | %.1f | %.1f | %+.2f | %s |" $name [dict get $row sta_ps] \
            [dict get $row ngspice_ps] [dict get $row error_pct] [expr {[dict get $row result] eq "pass" ? "yes" : "no"}]]
    }
    lappend lines "" "## Paths" "" {*}$table ""

    # List the gate checks
    lappend lines "## Clock-gate checks" "" \
        "OpenSTA times the gate's enable pins with the library's setup_rising and hold_rising tables against the gate's own CLK pin. `report_checks -to` shows each as a path to the enable pin, and the table gives the endpoint as OpenSTA names it. These paths start at an input port, so they have no simulated counterpart." "" \
        "| check | pin | edge | OpenSTA endpoint | library time (ps) | slack (ps) |" "|---|---|---|---|---|---|"
    foreach check [dict get $result gating] {
        lappend lines [format "| %s | %s | %s | %s | %.1f | %.1f |" [dict get $check section] [dict get $check pin] \
            [dict get $check edge] [dict get $check endkind] [dict get $check library_ps] [dict get $check slack_ps]]
    }

    # List what was not compared
    lappend lines "" "## Not compared" "" \
        "Paths from an input port have the input delay as their arrival and no cell to simulate. Their slacks are still checked." ""
    foreach note [dict get $result notes] {lappend lines "- $note"}
    return $lines
}
