# Clock pin capacitance check

namespace eval ::epcorner::capcheck {
    # The clock gate, the flip-flop behind it and how many it drives
    variable gate sg13g2_slgcp_1
    variable flop sg13g2_dfrbp_1
    variable count 4
    # Side state of the flip-flops: stored 0 and D low, as in the capacitance transient
    variable state q0d0

    # CLK slew of the gate in ns, 20 % to 80 %
    # 0.0966 ns is the slew of the kit's delay axis nearest the edge that the gate gives
    # four flip-flops (0.071 ns rising), so a clock gate driven by another sees about
    # this edge, and the gate's CLK to GCLK tables hold it as a grid point. The library
    # also states rise and fall capacitance at this slew.
    variable slew 0.0966

    # Bracket of the linear load on GCLK in pF: 1 fF to 8 fF a flip-flop
    # 1 fF is the least grid load, and 8 fF is over twice the 3.75 fF that the charge
    # over the whole swing gave. The bracket is not widened: an open one fails.
    variable low 0.004
    variable high 0.032
    # Resolution of the search on the whole load (0.0025 fF a flip-flop) and its step limit
    variable resolution 1e-5
    variable limit 16

    # Largest error of the project's capacitance against the delay-matched load, in %
    variable bound 3.0

    # Figures of the stage line, and the delays of every load simulated so far
    variable Stage {}
    variable Cache {}
    variable Round 0
}

# Search the load that gives each edge its target delay
# targets is edge -> delay in s. evaluate is a command prefix called with a list of
# loads in pF; it returns one dict edge -> delay a load. Each edge closes its bracket
# by regula falsi with the Illinois halving until it is no wider than resolution, and
# the answer is the linear root of the last bracket. A bracket that does not hold the
# target, or one still open after limit steps, fails. A delay equal to the target at
# its printed precision ends the search at once. Returns edge -> {load steps low high
# closed history}: closed is bracket or hit, history a list of {load delay}.
proc ::epcorner::capcheck::match {targets evaluate lower upper resolution limit} {
    foreach value [list $lower $upper $resolution] {
        if {![::epcorner::is_number $value] || $value <= 0} {::epcorner::fail "cap check: not a positive load: '$value'"}
    }
    if {$lower >= $upper} {::epcorner::fail "cap check: the bracket runs from [Femto $lower] fF down to [Femto $upper] fF"}
    if {![string is integer -strict $limit] || $limit < 1} {::epcorner::fail "cap check: not a step limit: '$limit'"}

    # Evaluate both ends and hold each target inside them
    set ends [Evaluated $evaluate [list $lower $upper] [dict keys $targets]]
    set searches {}
    dict for {edge target} $targets {
        set low_delay [dict get [lindex $ends 0] $edge]
        set high_delay [dict get [lindex $ends 1] $edge]
        set low_miss [expr {$low_delay - $target}]
        set high_miss [expr {$high_delay - $target}]
        if {$low_miss > 0 || $high_miss < 0} {
            ::epcorner::fail [format "cap check: %s: the bracket %s to %s fF is open: the delay runs from %.3f to %.3f ps, the target is %.3f ps" \
                $edge [Femto $lower] [Femto $upper] [expr {$low_delay * 1e12}] [expr {$high_delay * 1e12}] [expr {$target * 1e12}]]
        }
        set search [dict create target $target low $lower high $upper low_miss $low_miss high_miss $high_miss \
            low_weight $low_miss high_weight $high_miss kept {} steps 0 load {} closed bracket \
            history [list [list $lower $low_delay] [list $upper $high_delay]]]
        if {$low_miss == 0} {
            dict set search closed hit
            dict set search load $lower
            dict set search high $lower
        } elseif {$high_miss == 0} {
            dict set search closed hit
            dict set search load $upper
            dict set search low $upper
        }
        dict set searches $edge $search
    }

    # Close every open bracket, one step an edge a round
    while 1 {
        set open [lmap edge [dict keys $searches] {expr {[dict get $searches $edge load] eq "" ? $edge : [continue]}}]
        if {![llength $open]} break
        set points {}
        foreach edge $open {
            dict with searches $edge {
                if {$steps >= $limit} {
                    ::epcorner::fail [format "cap check: %s: the bracket %s to %s fF is still wider than %s fF after %d steps" \
                        $edge [Femto $low] [Femto $high] [Femto $resolution] $limit]
                }
                lappend points [expr {$high - $high_weight * ($high - $low) / ($high_weight - $low_weight)}]
            }
        }
        set values [Evaluated $evaluate $points $open]
        foreach edge $open point $points value $values {
            dict with searches $edge {
                incr steps
                set delay [dict get $value $edge]
                lappend history [list $point $delay]
                set miss [expr {$delay - $target}]

                # Take a delay equal to the target at its printed precision as the answer
                # Otherwise replace the end on the point's side, and halve the weight of
                # an end kept twice running.
                if {$miss == 0} {
                    set closed hit
                    set load $point
                    set low $point
                    set high $point
                } elseif {$miss < 0} {
                    set low $point
                    set low_miss $miss
                    set low_weight $miss
                    if {$kept eq "high"} {set high_weight [expr {$high_weight / 2.0}]}
                    set kept high
                } else {
                    set high $point
                    set high_miss $miss
                    set high_weight $miss
                    if {$kept eq "low"} {set low_weight [expr {$low_weight / 2.0}]}
                    set kept low
                }
                if {$load eq "" && $high - $low <= $resolution} {
                    set load [expr {$low - $low_miss * ($high - $low) / ($high_miss - $low_miss)}]
                }
            }
        }
    }
    set result {}
    dict for {edge search} $searches {
        dict set result $edge [dict filter $search key load steps low high closed history]
    }
    return $result
}

# Call an evaluation and hold its answer to one delay an edge a load
proc ::epcorner::capcheck::Evaluated {evaluate loads edges} {
    set values [{*}$evaluate $loads]
    if {[llength $values] != [llength $loads]} {
        ::epcorner::fail "cap check: [llength $values] answers for [llength $loads] loads"
    }
    foreach value $values load $loads {
        foreach edge $edges {
            if {[catch {dict get $value $edge} delay] || ![::epcorner::is_number $delay] || $delay <= 0} {
                ::epcorner::fail "cap check: the $edge delay at [Femto $load] fF is not a positive number: '$value'"
            }
        }
    }
    return $values
}

# Print a load in pF as fF
proc ::epcorner::capcheck::Femto {load} {
    return [format %.4g [expr {$load * 1e3}]]
}

# Compare the project's capacitance with the delay-matched load, both in fF
# Returns {error_pct pass}; the error is the project's departure as a share of the matched load.
proc ::epcorner::capcheck::compare {project matched bound} {
    foreach value [list $project $matched $bound] {
        if {![::epcorner::is_number $value] || $value <= 0} {::epcorner::fail "cap check: not a positive figure to compare: '$value'"}
    }
    set error [expr {100.0 * ($project - $matched) / $matched}]
    return [list $error [expr {abs($error) <= $bound}]]
}

# Return one figure of a delay record in s: field is e1.delay, e2.slew and so on
# The record goes through the project's own reader, which also checks that the output
# settled; a missing, failed or garbled record fails the check.
proc ::epcorner::capcheck::measure {results measurements id field criteria} {
    if {[catch {::epcorner::tables::Field $results $measurements $id $field $criteria} value]} {
        ::epcorner::fail "cap check: [string map {{epcorner: } {}} $value]"
    }
    if {![::epcorner::is_number $value] || $value <= 0} {
        ::epcorner::fail "cap check: $id: $field '$value' is not a positive number"
    }
    return $value
}

# Return the rise and fall capacitance of a capacitance record in fF over a swing in V
# line names the record's value line: charge (to the 50 % crossing, read over half the
# supply) or whole (over the whole swing, read over the supply). Both go through the
# library writer's reader of charges.
proc ::epcorner::capcheck::capacitance {results id line swing} {
    if {[dict exists $results $id] && $line ne "charge"} {
        set record [dict get $results $id]
        if {[dict get $record status] eq "ok"} {
            if {![dict exists $record values $line]} {::epcorner::fail "cap check: $id: no $line line"}
            dict set record values charge [dict get $record values $line]
            dict set results $id $record
        }
    }
    lassign [::epcorner::tables::Charges $id $results] status rise fall
    if {$status ne "ok"} {::epcorner::fail "cap check: $id: $rise"}
    return [list [expr {-$rise / $swing * 1e15}] [expr {$fall / $swing * 1e15}]]
}

# Return the CLK waveform and windows shared by every run of the check
# The gate's CLK rises after the flip-flops' own preparation of the capacitance
# transient, and every run settles for the bracket's greatest load, so the gate sees the
# same edges into four flip-flops and into every capacitor.
proc ::epcorner::capcheck::Timing {spec criteria grids} {
    variable slew
    variable high
    variable state
    set gap $::epcorner::plan::gap
    lassign [::epcorner::plan::CapacitancePrep $spec $criteria $grids [dict get $spec clock] $state] waves end
    if {[llength [lindex [dict get $waves [dict get $spec clock]] 1]]} {
        ::epcorner::fail "cap check: state $state needs clock edges in its preparation, which GCLK does not give"
    }
    set ramp [::epcorner::plan::ramp $slew]
    set settle [::epcorner::plan::settle $criteria $ramp $high]
    set t1 [expr {$end + $gap + $ramp / 2}]
    set check1 [expr {$t1 + $ramp / 2 + $settle}]
    set t2 [expr {$check1 + $ramp / 2}]
    set check2 [expr {$t2 + $ramp / 2 + $settle}]
    return [dict create ramp $ramp t1 $t1 check1 $check1 t2 $t2 check2 $check2 \
        tstop [expr {$check2 + $gap}] prep $waves]
}

# Build the delay transient of the gate into a load
# With a capacitor the loads are {GCLK C}; with flip-flops the sources gain their data
# and clear waves and the loads are their outputs.
proc ::epcorner::capcheck::Transient {id gate criteria timing extra loads} {
    set vdd [dict get $criteria vdd]
    set output [::epcorner::plan::gate::Output $gate]
    dict with timing {}
    set waves [dict merge [::epcorner::plan::gate::Waves $gate \
        [list 0.0 [list [list $t1 $ramp $vdd 0] [list $t2 $ramp 0.0 0]]] [list $vdd {}] {0.0 {}}] $extra]
    set events [list \
        [dict create name e1 output $output direction rise trigger $t1 from [expr {$t1 - $ramp / 2}] check $check1] \
        [dict create name e2 output $output direction fall trigger $t2 from [expr {$t2 - $ramp / 2}] check $check2]]
    return [dict create id $id kind delay sources [::epcorner::plan::Sources $waves] loads $loads \
        tstop $tstop events $events]
}

# Build the transient of the gate into the flip-flops
# Their data and clear pins follow the preparation of the capacitance transient, and
# every output carries the least grid load.
proc ::epcorner::capcheck::FourTransient {gate spec criteria grids timing} {
    variable count
    set waves [dict get $timing prep]
    set extra {}
    foreach role {data clear} {
        set pin [dict get $spec $role]
        dict set extra $pin [dict get $waves $pin]
    }
    set loads {}
    for {set k 1} {$k <= $count} {incr k} {
        foreach output [dict keys [dict get $spec outputs]] {
            dict set loads ${output}_$k [lindex [dict get $grids loads] 0]
        }
    }
    return [Transient four $gate $criteria $timing $extra $loads]
}

# Write the deck of the gate driving the flip-flops, both through the shift layer at zero
# The flip-flops are repeated instances; their data and clear pins share one source each.
proc ::epcorner::capcheck::FourDeck {folder gate_spec spec measurement criteria} {
    variable gate
    variable count
    variable flop
    file mkdir $folder
    file copy -force [::epcorner::kit::path spiceinit] [file join $folder .spiceinit]
    ::epcorner::spit [file join $folder cell.sp] \
        "[::epcorner::variant::netlist $gate {}]\n[::epcorner::variant::netlist $flop {}]"

    # Name every node after the pin that drives it
    set output [::epcorner::plan::gate::Output $gate_spec]
    set sources {}
    set save {}
    dict for {pin source} [dict get $measurement sources] {
        lappend sources "v$pin $pin 0 pwl(0 0 1e-9 0)"
        lappend save "i(v$pin)"
    }
    lappend save "v($output)"
    set cells [list [Instance xgate $gate [dict create $output $output]]]
    set loads {}
    for {set k 1} {$k <= $count} {incr k} {
        set nodes [dict create [dict get $spec clock] $output]
        foreach pin [dict keys [dict get $spec outputs]] {
            dict set nodes $pin ${pin}_$k
            lappend loads "c${pin}_$k ${pin}_$k 0 1e-15"
            lappend save "v(${pin}_$k)"
        }
        lappend cells [Instance xflop$k $flop $nodes]
    }
    set deck [::epcorner::deck::fill four_flops.sp [dict create JOB [file tail $folder] GATE $gate \
        COUNT $count FLOP $flop SECTION [dict get $criteria process_section] TEMP [dict get $criteria temperature] \
        RELTOL [dict get $criteria reltol] TRTOL [dict get $criteria trtol] VDD [dict get $criteria vdd] \
        SOURCES [join $sources \n] CELLS [join $cells \n] LOADS [join $loads \n] SAVE [join $save] \
        BODY [::epcorner::deck::Delay $measurement $criteria]]]
    ::epcorner::spit [file join $folder deck.sp] $deck
    return [file join $folder deck.sp]
}

# Write one instance line; a port not named in nodes keeps its own name
proc ::epcorner::capcheck::Instance {name cell nodes} {
    set words [list $name]
    foreach port [dict get [::epcorner::kit::subckt $cell] ports] {
        lappend words [expr {[dict exists $nodes $port] ? [dict get $nodes $port] : $port}]
    }
    return [join [concat $words $cell]]
}

# Add the charge over the whole swing to each capacitance transient of a written deck
# The window runs from the start of an edge to its end and a tail of one gap, which
# is all the time the transient leaves after its second edge; on the rising edge of
# CLK of sg13g2_dfrbp_1 the earlier measure's 0.3 ns tail moved the charge by 0.1 %.
# The project's own lines and the transient itself stay as the deck writer wrote them.
proc ::epcorner::capcheck::WholeSwing {path measurements} {
    set deck [::epcorner::slurp $path]
    set tail $::epcorner::plan::gap
    foreach measurement $measurements {
        set id [dict get $measurement id]
        set ramp [::epcorner::plan::ramp [dict get $measurement slew]]
        set tstop [dict get $measurement tstop]
        set fields {}
        foreach {from to} [dict get $measurement windows] {
            lappend fields $from [expr {min($from + $ramp + $tail, $tstop)}]
        }
        lassign $fields rise_from rise_to fall_from fall_to
        set pin [dict get $measurement pin]
        set N ::epcorner::deck::N
        set lines [list \
            "meas tran w_rise integ i(v$pin) from=[$N $rise_from] to=[$N $rise_to]" \
            "meas tran w_fall integ i(v$pin) from=[$N $fall_from] to=[$N $fall_to]" \
            "echo @EPC value $id whole \$&w_rise \$&w_fall"]
        set anchor "echo @EPC value $id charge \$&q_rise \$&q_fall\n"
        set at [string first $anchor $deck]
        if {$at < 0 || [string first $anchor $deck [expr {$at + 1}]] >= 0} {
            ::epcorner::fail "cap check: the deck $path does not hold the charge line of $id once"
        }
        set deck [string replace $deck $at [expr {$at + [string length $anchor] - 1}] "$anchor[join $lines \n]\n"]
    }
    ::epcorner::spit $path $deck
}

# Run sessions side by side, parse each and count them for the stage line
# A session is {name folder cell measurements kind}: kind cell is the project's deck,
# whole the same with the whole-swing lines, four the gate into the flip-flops. A
# session that exits badly or ends early, and any failed measurement, fails the check.
proc ::epcorner::capcheck::Run {sessions workers criteria {gate_spec {}} {spec {}}} {
    variable Stage
    set jobs {}
    foreach session $sessions {
        lassign $session name folder cell measurements kind
        if {$kind eq "four"} {
            FourDeck $folder $gate_spec $spec [lindex $measurements 0] $criteria
            lappend jobs [dict create name $name folder $folder command "stdbuf -o0 -e0 ngspice -b deck.sp"]
            continue
        }
        lappend jobs {*}[::epcorner::stages::Jobs [list [lrange $session 0 3]] $criteria]
        if {$kind eq "whole"} {WholeSwing [file join $folder deck.sp] $measurements}
    }
    set started [clock milliseconds]
    set status [::epcorner::pool::run $jobs $workers]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Parse each log and refuse any failure
    set parsed {}
    set transients 0
    foreach session $sessions {
        lassign $session name folder
        set log [::epcorner::stages::Parse [lrange $session 0 3] [dict get $status $name]]
        if {[dict get $status $name] != 0} {
            ::epcorner::fail "cap check: session $name exited with [dict get $status $name], see [file join $folder run.log]"
        }
        if {![dict get $log complete]} {::epcorner::fail "cap check: session $name ends before its last line, see [file join $folder run.log]"}
        dict for {id record} [dict get $log results] {
            if {[dict get $record status] ne "ok"} {::epcorner::fail "cap check: $name $id: [dict get $record reason]"}
            incr transients [dict get $record transients]
        }
        dict set parsed $name [dict get $log results]
    }
    set times [lmap session $sessions {dict get $::epcorner::pool::seconds [lindex $session 0]}]
    set Stage [Tally $Stage [llength $sessions] $transients $seconds $times]
    return $parsed
}

# Add one pool run to the stage figures: its sessions, transients, wall time, and the
# time its sessions' own times would take on 2 cores
proc ::epcorner::capcheck::Tally {stage sessions transients seconds times} {
    dict incr stage sessions $sessions
    dict incr stage transients $transients
    dict set stage seconds [expr {[dict get $stage seconds] + $seconds}]
    dict set stage estimate [expr {[dict get $stage estimate] + [::epcorner::pool::estimate $times 2]}]
    return $stage
}

# Return the gate's rise and fall delays into each load in pF, one dict a load
# Loads already simulated are taken from the cache; the others run as one session.
proc ::epcorner::capcheck::Evaluate {context loads} {
    variable Cache
    variable Round
    dict with context {}
    set wanted {}
    foreach load $loads {
        set key [format %.12g $load]
        if {![dict exists $Cache $key] && $key ni $wanted} {lappend wanted $key}
    }
    if {[llength $wanted]} {
        incr Round
        set name capcheck.loads.$Round
        set measurements {}
        set index 0
        foreach key $wanted {
            lappend measurements [Transient load.[incr index] $gate $criteria $timing {} \
                [dict create [::epcorner::plan::gate::Output $gate] $key]]
        }
        set found [dict get [Run [list [list $name [file join $build runs capcheck $name] $gate_cell $measurements cell]] \
            $workers $criteria] $name]
        foreach key $wanted measurement $measurements {
            set delays {}
            foreach {edge event} {rise e1 fall e2} {
                dict set delays $edge [measure $found [dict create [dict get $measurement id] $measurement] \
                    [dict get $measurement id] $event.delay $criteria]
            }
            dict set Cache $key $delays
            ::epcorner::say [format "cap check: %.4f fF on GCLK: rise %.3f ps, fall %.3f ps" [expr {$key * 1e3}] \
                [expr {[dict get $delays rise] * 1e12}] [expr {[dict get $delays fall] * 1e12}]]
        }
    }
    return [lmap load $loads {dict get $Cache [format %.12g $load]}]
}

# Run the check: the gate into the flip-flops, the matched loads and the project's capacitance
proc ::epcorner::capcheck::check {build workers} {
    variable gate
    variable flop
    variable count
    variable state
    variable slew
    variable low
    variable high
    variable resolution
    variable limit
    variable bound
    variable Stage [dict create sessions 0 transients 0 seconds 0.0 estimate 0.0]
    variable Cache {}
    variable Round 0
    lassign [::epcorner::cli::Load] criteria cells
    set gate_spec [dict get $cells cells $gate]
    set spec [dict get $cells cells $flop]
    set grids [::epcorner::plan::grids $criteria]
    set timing [Timing $spec $criteria $grids]
    set folder [file join $build runs capcheck]
    set vdd [dict get $criteria vdd]

    # Simulate the gate into the flip-flops and into both ends of the bracket
    ::epcorner::say "cap check: $gate with CLK at $slew ns into $count $flop and into [Femto $low] and [Femto $high] fF"
    set four [FourTransient $gate_spec $spec $criteria $grids $timing]
    set ends {}
    foreach load [list $low $high] index {1 2} {
        lappend ends [Transient load.$index $gate_spec $criteria $timing {} [dict create [::epcorner::plan::gate::Output $gate_spec] $load]]
    }
    set found [Run [list \
        [list capcheck.four [file join $folder capcheck.four] $gate [list $four] four] \
        [list capcheck.loads.0 [file join $folder capcheck.loads.0] $gate $ends cell]] $workers $criteria $gate_spec $spec]
    set figures {}
    foreach {edge event} {rise e1 fall e2} {
        foreach kind {delay slew} {
            dict set figures $edge $kind [measure [dict get $found capcheck.four] [dict create four $four] four $event.$kind $criteria]
        }
    }
    foreach load [list $low $high] measurement $ends {
        set delays {}
        foreach {edge event} {rise e1 fall e2} {
            dict set delays $edge [measure [dict get $found capcheck.loads.0] [dict create [dict get $measurement id] $measurement] \
                [dict get $measurement id] $event.delay $criteria]
        }
        dict set Cache [format %.12g $load] $delays
    }
    foreach edge {rise fall} {
        ::epcorner::say [format "cap check: into %d flip-flops, %s delay %.3f ps, GCLK slew %.3f ps" $count $edge \
            [expr {[dict get $figures $edge delay] * 1e12}] [expr {[dict get $figures $edge slew] * 1e12}]]
    }

    # Search the matched load of each edge
    set context [dict create build $build workers $workers criteria $criteria gate $gate_spec gate_cell $gate timing $timing]
    set targets [dict create rise [dict get $figures rise delay] fall [dict get $figures fall delay]]
    set matched [match $targets [list ::epcorner::capcheck::Evaluate $context] $low $high $resolution $limit]
    foreach edge {rise fall} {
        ::epcorner::say [format "cap check: %s matched by %.4f fF on GCLK after %d steps, %.4f fF a flip-flop" $edge \
            [expr {[dict get $matched $edge load] * 1e3}] [dict get $matched $edge steps] \
            [expr {[dict get $matched $edge load] * 1e3 / $count}]]
    }

    # Measure the project's capacitance at each GCLK slew, one transient a slew
    # The falling edge shares the rising edge's transient when the two slews are equal.
    set pin [dict get $spec clock]
    set measurements {}
    set ids {}
    foreach edge {rise fall} {
        set edge_slew [expr {[dict get $figures $edge slew] * 1e9}]
        if {[dict size $measurements] && [dict get [lindex [dict values $measurements] 0] slew] == $edge_slew} {
            dict set ids $edge [lindex [dict keys $measurements] 0]
            continue
        }
        set measurement [::epcorner::plan::capacitance_at $spec $criteria $grids $pin $state $edge_slew $edge]
        dict set measurements [dict get $measurement id] $measurement
        dict set ids $edge [dict get $measurement id]
    }
    ::epcorner::say "cap check: $pin of $flop in state $state at the GCLK slews, [dict size $measurements] transients"
    set name capcheck.cap
    set found [dict get [Run [list [list $name [file join $folder $name] $flop [dict values $measurements] whole]] \
        $workers $criteria] $name]

    # Compare each edge with a quarter of its matched load
    set rows {}
    set pass 1
    foreach edge {rise fall} index {0 1} {
        set id [dict get $ids $edge]
        set project [lindex [capacitance $found $id charge [expr {$vdd / 2.0}]] $index]
        set whole [lindex [capacitance $found $id whole $vdd] $index]
        set per_flop [expr {[dict get $matched $edge load] * 1e3 / $count}]
        lassign [compare $project $per_flop $bound] error within
        lassign [compare $whole $per_flop $bound] whole_error
        if {!$within} {set pass 0}
        dict set rows $edge [dict create slew [dict get $measurements $id slew] project $project \
            matched $per_flop error $error pass $within whole $whole whole_error $whole_error]
        ::epcorner::say [format "cap check: %s: project %.4f fF against %.4f fF matched, %+.2f %%, whole swing %.4f fF (%+.2f %%)" \
            $edge $project $per_flop $error $whole $whole_error]
    }

    # Print the stage line that CI gathers
    ::epcorner::say [format "stage cap-check: %d sessions, %d transients, 2 load searches, %.0f s here, %.0f s estimated on 2 cores" \
        [dict get $Stage sessions] [dict get $Stage transients] [dict get $Stage seconds] [dict get $Stage estimate]]
    return [dict create pass $pass figures $figures matched $matched rows $rows \
        transients [dict get $Stage transients] sessions [dict get $Stage sessions]]
}

# Write the report and return its text
proc ::epcorner::capcheck::Report {path made result} {
    variable gate
    variable flop
    variable count
    variable state
    variable slew
    variable low
    variable high
    variable resolution
    variable limit
    variable bound
    set figures [dict get $result figures]
    set matched [dict get $result matched]
    set rows [dict get $result rows]
    set lines [list "# Clock pin capacitance against a delay-matched load" "" \
        "This check tells you whether the CLK capacitance that the library states for $flop is the load that a clock driver's 50 % delay sees. You run it with `bin/epcorner cap-check`, and CI runs it on every commit. It fails if either edge misses by more than $bound %." "" \
        "## What it runs" "" \
        "1. $gate drives the CLK pins of $count $flop through the threshold-shift layer at zero. Its CLK is a straight ramp of $slew ns from 20 % to 80 %, the slew of the kit's delay axis nearest the edge that the gate gives four flip-flops. GATE is held high, so the enable is latched, and SCE is low. The flip-flops start cleared, D stays low and RESET_B is released before the clock edges (state $state), and each output carries the least grid load. You get the CLK to GCLK 50 % delay and the 20 % to 80 % slew of GCLK for each edge." \
        "2. The same gate, with the same CLK edges, drives a capacitor on GCLK. For each edge a regula falsi search with the Illinois halving finds the capacitance that gives the same 50 % delay as the flip-flops. The bracket runs from [Femto $low] to [Femto $high] fF ([Femto [expr {$low / $count}]] to [Femto [expr {$high / $count}]] fF a flip-flop) and is not widened; it closes to [Femto $resolution] fF within $limit steps, or the check fails. A quarter of the answer is the delay-matched load of one CLK pin." \
        "3. The project's own capacitance transient of CLK in state $state runs at the GCLK slew of step 1, the rising slew for the rising edge and the falling slew for the falling edge. Its charge from the start of each edge to the 50 % crossing, read by the library writer's reader and divided by half the supply, is the library's value." \
        "4. Each edge of step 3 must lie within $bound % of step 2." "" \
        "## Gate into $count flip-flops" "" \
        "| edge | CLK to GCLK delay (ps) | GCLK slew, 20 % to 80 % (ps) |" "|---|---|---|"]
    foreach edge {rise fall} {
        lappend lines [format "| %s | %.3f | %.3f |" $edge [expr {[dict get $figures $edge delay] * 1e12}] \
            [expr {[dict get $figures $edge slew] * 1e12}]]
    }
    lappend lines "" "## Delay-matched load" "" \
        "| edge | load on GCLK (fF) | a flip-flop (fF) | search steps | closed by |" "|---|---|---|---|---|"
    foreach edge {rise fall} {
        set search [dict get $matched $edge]
        set closed [format "a bracket from %.4f to %.4f fF" [expr {[dict get $search low] * 1e3}] [expr {[dict get $search high] * 1e3}]]
        if {[dict get $search closed] eq "hit"} {set closed "a delay equal to the target as printed, to 0.001 ps"}
        lappend lines [format "| %s | %.4f | %.4f | %d | %s |" $edge [expr {[dict get $search load] * 1e3}] \
            [expr {[dict get $search load] * 1e3 / $count}] [dict get $search steps] $closed]
    }
    lappend lines "" "## Project capacitance" "" \
        "| edge | slew (ns) | charge to 50 % over half the supply (fF) | delay-matched (fF) | error (%) | within $bound % |" "|---|---|---|---|---|---|"
    foreach edge {rise fall} {
        set row [dict get $rows $edge]
        lappend lines [format "| %s | %.5f | %.4f | %.4f | %+.2f | %s |" $edge [dict get $row slew] [dict get $row project] \
            [dict get $row matched] [dict get $row error] [expr {[dict get $row pass] ? "yes" : "no"}]]
    }
    lappend lines "" "## Charge over the whole swing" "" \
        "The same transient also gives the charge from the start of each edge to its end and [expr {$::epcorner::plan::gap * 1e9}] ns after it, divided by the supply: the earlier measure. You can read from it that the check would catch that value. It is reported, not gated." "" \
        "| edge | whole swing (fF) | delay-matched (fF) | error (%) |" "|---|---|---|---|"
    foreach edge {rise fall} {
        set row [dict get $rows $edge]
        lappend lines [format "| %s | %.4f | %.4f | %+.2f |" $edge [dict get $row whole] [dict get $row matched] [dict get $row whole_error]]
    }
    set errors [lmap edge {rise fall} {format "%s %+.2f %%" $edge [dict get $rows $edge error]}]
    lappend lines "" "[dict get $result sessions] sessions, [dict get $result transients] transients." "" \
        "Result: [expr {[dict get $result pass] ? "pass" : "FAIL"}], [join $errors { and }] against a bound of $bound %." ""
    set report [::epcorner::report::headed [join $lines \n] $made]
    ::epcorner::spit $path $report
    return $report
}

# Command line: run the check, write and print its report, and fail on a miss
proc ::epcorner::capcheck::command {arguments} {
    lassign [::epcorner::cli::Options $arguments {build build workers 0 spec spec}] options rest
    if {[llength $rest]} {::epcorner::fail "cap-check takes no argument: [join $rest]"}
    dict with options {}
    ::epcorner::cli::SpecFolder $spec
    set made [::epcorner::report::heading "bin/epcorner cap-check"]
    set result [check $build $workers]
    set path [file join $build reports ci cap_check.md]
    set report [Report $path $made $result]
    ::epcorner::say "cap check: wrote $path"
    puts -nonewline $report
    flush stdout
    if {![dict get $result pass]} {::epcorner::fail "cap check: the CLK capacitance misses the delay-matched load by more than its bound"}
    return $result
}
