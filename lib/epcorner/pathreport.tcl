# Timed-path reports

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

# Write the Markdown report of one design at one corner
proc ::epcorner::paths::document {layout library result} {
    variable limit
    set table [list "| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |" "|---|---|---|---|---|"]
    dict for {path row} [dict get $result paths] {
        lappend table [format "| %s | %.1f | %.1f | %+.2f | %s |" $path [dict get $row sta_ps] \
            [dict get $row ngspice_ps] [dict get $row error_pct] [dict get $row result]]
    }
    set verdict [expr {[dict get $result result] eq "pass" ? "pass" : "FAIL"}]
    if {[dict get $layout name] ne "shift"} {
        return "[join [Report $layout $library $result $table $verdict] \n]\n"
    }

    # Write the short report of the plain register
    set opening "Library $library, mapped by Yosys, timed by OpenSTA and simulated at transistor level in ngspice."
    if {[dict get $result corner kind] ne "nominal"} {
        append opening " Each cell carries the shift vector of the arc it contributes, as listed under Shift vectors."
    }
    set lines [list "# Timed paths of the shift register" "" \
        "$opening Each clock-to-capture delay must agree within $limit %." "" {*}$table]
    foreach note [dict get $result notes] {lappend lines "" "Not compared: $note."}
    lappend lines "" "Result: $verdict."
    if {[dict get $result corner kind] ne "nominal"} {
        lappend lines "" {*}[Vectors [dict get $result corner]]
    }
    return "[join $lines \n]\n"
}

# Name the shift vectors of a statistical corner
proc ::epcorner::paths::Vectors {corner} {
    set rows {}
    set gated 0
    foreach run [dict get $corner runs] {
        dict for {cell entry} [dict get $run arcs] {
            if {[string match *|combinational|* [dict get $entry arc]]} {set gated 1}
            lappend rows [::epcorner::report::row [list [join [dict get $run edges] { and }] $cell [dict get $entry arc] \
                [dict get $entry transistors] [format %.2f [dict get $entry largest_mV]]]]
        }
    }
    set text "At [dict get $corner name] every arc has its own shift vector, so ngspice simulated the netlist twice, side by side. In the rise run every flip-flop carries the vector of its rising clock-to-Q arc (cell_rise), and only the rising output delays are kept. In the fall run every flip-flop carries the vector of its falling arc (cell_fall), and only the falling output delays are kept."
    if {$gated} {
        append text " The clock gate carries the vector of its rising CLK to GCLK arc in both runs, because only rising clock edges are timed through it, and its latency is taken from the rise run."
    }
    append text " The vectors were read from [dict get $corner vectors]."
    return [list "## Shift vectors" "" $text "" \
        "| run | cell | arc | transistors | largest shift (mV) |" "|---|---|---|---|---|" {*}$rows]
}

# Write the report of a design behind a clock gate
proc ::epcorner::paths::Report {layout library result table verdict} {
    variable limit
    set top [dict get $layout top]
    set comment [::epcorner::libparse::attr [::epcorner::libparse::parse [::epcorner::slurp $library]] comment "no comment"]
    set digest [string range [lindex [exec sha256sum $library] 0] 0 11]
    set cells [join [lmap item [dict get $result cells] {join $item " "}] " and "]
    set plan [dict get $result plan]
    set shifts "through the threshold-shift layer at zero"
    if {[dict get $result corner kind] ne "nominal"} {
        set shifts "through the threshold-shift layer, each cell at the shift vector of the arc it contributes (see Shift vectors)"
    }
    set lines [list "# Timed paths of the [dict get $layout title]" "" \
        "The design is sta/$top.v, constrained by sta/$top.sdc. Yosys mapped it onto the library $library (\"$comment\", sha256 $digest...), which gives $cells. OpenSTA timed the mapped netlist, and ngspice simulated the same netlist with the kit's cell netlists $shifts. Each clock-to-capture delay and the clock latency through the gate must agree within $limit %." "" \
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
    if {[dict get $result corner kind] ne "nominal"} {
        lappend lines "" {*}[Vectors [dict get $result corner]]
    }
    return $lines
}
