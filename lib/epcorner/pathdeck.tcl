# Transistor-level path deck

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

# Read the Liberty thresholds through the Liberty reader
# A written library states every threshold, so a missing one fails instead of taking the Liberty default.
proc ::epcorner::paths::read_header {text} {
    set library [::epcorner::libparse::parse $text]
    if {[dict get $library type] ne "library"} {
        ::epcorner::fail "Liberty text starts with a [dict get $library type] group, not a library"
    }
    set header {}
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_fall slew_derate_from_library} {
        set value [::epcorner::libparse::attr $library $key]
        if {$value eq ""} {::epcorner::fail "Liberty library [dict get $library name] sets no $key"}
        if {![::epcorner::is_number $value]} {::epcorner::fail "Liberty $key is not a number: $value"}
        dict set header $key $value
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
            ::epcorner::fail "OpenSTA reports no input transition on $clockport, which propagated clock $clock ramps with"
        }
        set clockramp [dict get $constraints transitions $clockport]
    } else {
        if {![dict exists $settings transition]} {::epcorner::fail "OpenSTA reports no transition on ideal clock $clock"}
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
            if {![dict exists $constraints $key $port]} {::epcorner::fail "OpenSTA reports no [dict get {transitions {input transition} delays {input delay}} $key] on $port"}
        }
        if {[dict get $constraints delays $port clock] ne $clock} {::epcorner::fail "OpenSTA delays $port from another clock"}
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
# With no vectors every cell is written at zero shift. Vectors (cell -> arc and vector, as
# corner_vectors gives them) must then name every cell. Edges picks the output delays measured.
proc ::epcorner::paths::deck {design roles constraints header plan {vectors {}} {edges {rise fall}}} {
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

    # Write each cell through the threshold-shift layer, at zero or at its arc's vector
    set cells [lsort -unique [lmap instance [dict values [dict get $design instances]] {dict get $instance cell}]]
    foreach cell $cells {
        if {![dict size $vectors]} {
            lappend lines [string trimright [::epcorner::variant::netlist $cell {}]] ""
            continue
        }
        if {![dict exists $vectors $cell]} {::epcorner::fail "the deck has no shift vector for $cell"}
        lappend lines "* $cell at the shift vector of its arc [dict get $vectors $cell arc]" \
            [string trimright [::epcorner::variant::netlist $cell [dict get $vectors $cell vector]]] ""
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
        if {![dict exists $constraints loads $port]} {::epcorner::fail "OpenSTA reports no load on $port"}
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
        foreach edge $edges {
            set k [launch_edge $first $depth $edge]
            set from [format %.6g [lindex [dict get $plan edges] $k-1]]
            set level [format %.6g [expr {$vdd * [dict get $header output_threshold_pct_$edge] / 100.0}]]
            set name [string tolower "q_${node}_$edge"]
            dict set measures $name [dict create kind output node $node edge $edge driver $driver clock $k]
            lappend lines ".meas tran $name trig v($clocknode) val=$trigger rise=$k targ v($node) val=$level $edge=1 td=$from"
        }
    }

    # Measure each gate output on the first measured edge, in a run that keeps rising delays
    set gates [expr {"rise" in $edges ? [dict get $plan clocking gates] : {}}]
    dict for {node gate} $gates {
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

# Plan the ngspice runs of a corner
# The nominal corner runs once with every shift at zero. A statistical corner gives every arc its
# own vector, so it runs once with each cell at the vector of its rising output arc and once at
# that of its falling arc, and each run keeps only the output delays of its own edge.
proc ::epcorner::paths::runs {corner kind roles workdir} {
    if {$kind eq "nominal"} {
        return [list [dict create edges {rise fall} folder [file join $workdir spice] vectors {}]]
    }
    set file [vectors_file $corner]
    if {![file readable $file]} {
        ::epcorner::fail "missing $file, which holds the shift vectors of [dict get $corner name]"
    }
    set runs {}
    foreach edge {rise fall} {
        lappend runs [dict create edges [list $edge] folder [file join $workdir spice $edge] \
            vectors [corner_vectors $corner $roles $edge]]
    }
    return $runs
}

# Return the file a statistical corner's vectors come from
proc ::epcorner::paths::vectors_file {corner} {
    foreach key {name build scope} {
        if {![dict exists $corner $key]} {::epcorner::fail "corner {$corner} gives no $key"}
    }
    return [file join [dict get $corner build] reports [dict get $corner scope] [dict get $corner name] vectors.csv]
}

# Name the arc whose vector a cell carries in the run of one output edge
# A clock gate keeps its rising arc in both runs, because only rising clock edges are timed through it.
proc ::epcorner::paths::arc_key {role edge} {
    set pins "[dict get $role output]|[dict get $role clock]"
    switch -- [dict get $role kind] {
        flop {return "$pins|rising_edge|cell_$edge"}
        gate {return "$pins|combinational|cell_rise"}
    }
    ::epcorner::fail "no shift-vector arc for a [dict get $role kind]"
}

# Read the vector of every cell for the run of one output edge
proc ::epcorner::paths::corner_vectors {corner roles edge} {
    if {[info commands ::epcorner::corners::arc_vector] eq ""} {
        ::epcorner::fail "::epcorner::corners::arc_vector is not loaded, so the shift vectors of [dict get $corner name] cannot be read"
    }
    set vectors {}
    foreach cell [lsort [dict keys $roles]] {
        set arc [arc_key [dict get $roles $cell] $edge]
        set vector [::epcorner::corners::arc_vector [dict get $corner build] [dict get $corner scope] [dict get $corner name] $cell $arc]
        if {![dict size $vector]} {::epcorner::fail "no shift vector for $cell $arc at [dict get $corner name]"}
        ::epcorner::variant::check_vector [::epcorner::kit::subckt $cell] $vector
        dict set vectors $cell [dict create arc $arc vector $vector]
    }
    return $vectors
}

# Summarise the vectors of each run for the report
proc ::epcorner::paths::describe_runs {runs} {
    set result {}
    foreach run $runs {
        set arcs {}
        dict for {cell entry} [dict get $run vectors] {
            set shifts [lmap value [dict values [dict get $entry vector]] {expr {abs($value) * 1000.0}}]
            dict set arcs $cell [dict create arc [dict get $entry arc] transistors [llength $shifts] \
                largest_mV [tcl::mathfunc::max {*}$shifts]]
        }
        lappend result [dict create edges [dict get $run edges] arcs $arcs]
    }
    return $result
}

# Simulate decks with ngspice, side by side
# Each deck runs in its own folder on one thread. Every run is waited for before any is judged,
# so a failed run leaves no ngspice behind.
proc ::epcorner::paths::Simulate {decks} {
    variable Output
    variable Done
    set ngspice [tool ngspice]
    set here [pwd]
    set channels {}
    set Done {}
    dict for {folder text} $decks {
        file mkdir $folder
        file copy -force [::epcorner::kit::path spiceinit] [file join $folder .spiceinit]
        ::epcorner::spit [file join $folder deck.sp] $text

        # Start ngspice in the deck's folder, where it reads .spiceinit
        cd $folder
        try {
            set channel [open |[list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 $ngspice -b deck.sp 2>@1] r]
        } finally {
            cd $here
        }
        fconfigure $channel -blocking 0 -translation binary
        set Output($channel) ""
        fileevent $channel readable [list ::epcorner::paths::Collect $channel]
        dict set channels $folder $channel
    }

    # Wait for every run
    while {[llength $Done] < [dict size $channels]} {
        vwait ::epcorner::paths::Done
    }

    # Judge each run from its log
    set outputs {}
    set failures {}
    dict for {folder channel} $channels {
        # Keep the log as ngspice wrote it, then read it back as text
        set log [file join $folder ngspice.log]
        set file [open $log wb]
        puts -nonewline $file $Output($channel)
        close $file
        unset Output($channel)
        set output [::epcorner::slurp $log]
        fconfigure $channel -blocking 1
        try {
            close $channel
        } trap CHILDSTATUS {- options} {
            lappend failures "ngspice exited with status [lindex [dict get $options -errorcode] 2][Quote $log]"
            continue
        } trap CHILDKILLED {- options} {
            lappend failures "ngspice was killed ([lindex [dict get $options -errorcode] 2])[Quote $log]"
            continue
        }
        foreach line [split $output \n] {
            if {[regexp -nocase {^\s*(error|warning|fatal)|simulation interrupted|timestep too small} $line]} {
                lappend failures "ngspice printed '[string trim $line]', see $log"
                break
            }
        }
        dict set outputs $folder $output
    }
    if {[llength $failures]} {::epcorner::fail [join $failures "; "]}
    return $outputs
}

# Collect the output of one run
proc ::epcorner::paths::Collect {channel} {
    variable Output
    variable Done
    append Output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend Done $channel
    }
}
