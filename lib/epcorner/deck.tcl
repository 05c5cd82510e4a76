# Decks and control scripts from the templates

namespace eval ::epcorner::deck {
    variable memory_every 25
}

# Read one template
proc ::epcorner::deck::template {name} {
    return [::epcorner::slurp [file join $::epcorner::top templates $name]]
}

# Fill a template's @KEY@ fields; an unfilled field is an error
proc ::epcorner::deck::fill {name fields} {
    set map {}
    dict for {key value} $fields {lappend map "@$key@" $value}
    set text [string map $map [template $name]]
    if {[regexp {@[A-Z_]+@} [string map {@EPC {}} $text] field]} {
        ::epcorner::fail "template $name: field $field is not filled"
    }
    return $text
}

# Print a number for a deck with full precision
# A negative number is put in parentheses, because nutmeg reads "2 -3" in a list as 2 - 3.
proc ::epcorner::deck::N {value} {
    set text [format %.12g $value]
    return [expr {$value < 0 ? "($text)" : $text}]
}

# Return the PWL vector of a branch at sv = 0 and its sv coefficients
proc ::epcorner::deck::Vectors {points} {
    set base {}
    set mask {}
    foreach point $points {
        lassign $point time time_coefficient value value_coefficient
        lappend base [N $time] [N $value]
        lappend mask [N $time_coefficient] [N $value_coefficient]
    }
    return [list $base $mask]
}

# Return true when a source moves with sv
proc ::epcorner::deck::Moves {source} {
    foreach branch $source {
        lassign [Vectors [lindex $branch 1]] base mask
        foreach value $mask {if {$value != 0} {return 1}}
    }
    return 0
}

# Write the control lines that set fixed waveforms and loads
proc ::epcorner::deck::Static {measurement {skip_moving 0}} {
    set lines {}
    dict for {pin source} [dict get $measurement sources] {
        if {$skip_moving && [Moves $source]} continue
        if {[llength $source] != 1} {::epcorner::fail "[dict get $measurement id]: pin $pin has branches but does not move"}
        lassign [Vectors [lindex $source 0 1]] base
        lappend lines "compose w_$pin values $base" "alter @v$pin\[pwl\] = w_$pin"
    }
    dict for {pin load} [dict get $measurement loads] {
        lappend lines "alter @c$pin\[capacitance\] = [N [expr {$load * 1e-12}]]"
    }
    return [join $lines \n]
}

# Write the vectors and the per-iteration lines of the moving sources
proc ::epcorner::deck::Moving {measurement} {
    set vectors {}
    set move {}
    dict for {pin source} [dict get $measurement sources] {
        if {![Moves $source]} continue
        set index 0
        set branches {}
        foreach branch $source {
            incr index
            lassign $branch condition points
            lassign [Vectors $points] base mask
            lappend vectors "compose b_${pin}_$index values $base" "compose m_${pin}_$index values $mask"
            lappend branches [list $condition "  let w_$pin = b_${pin}_$index + sv * m_${pin}_$index"]
        }
        if {[llength $branches] == 1} {
            lappend move [lindex $branches 0 1]
        } else {
            foreach branch $branches {
                lassign $branch condition line
                lassign $condition sense threshold
                set operator [dict get {ge >= lt <} $sense]
                lappend move "  if sv $operator [N $threshold]" "  $line" "  end"
            }
        }
        lappend move "  alter @v$pin\[pwl\] = w_$pin"
    }
    return [list [join $vectors \n] [join $move \n]]
}

# Render one delay transient
proc ::epcorner::deck::Delay {measurement criteria} {
    set vdd [dict get $criteria vdd]
    set events {}
    foreach event [dict get $measurement events] {
        set rise [expr {[dict get $event direction] eq "rise"}]
        lappend events [fill event.ctl [dict create \
            NAME [dict get $event name] OUTPUT [dict get $event output] ID [dict get $measurement id] \
            MIDDLE [N [expr {$vdd / 2}]] EDGE [dict get $event direction] \
            FIRST [N [expr {$vdd * ($rise ? 0.2 : 0.8)}]] SECOND [N [expr {$vdd * ($rise ? 0.8 : 0.2)}]] \
            FROM [N [dict get $event from]] CHECK [N [dict get $event check]] \
            TRIGGER [N [dict get $event trigger]]]]
    }
    return [fill delay.ctl [dict create ID [dict get $measurement id] STATIC [Static $measurement] \
        STEP [N [dict get $criteria max_step]] TSTOP [N [dict get $measurement tstop]] \
        EVENTS [join $events \n]]]
}

# Render one capacitance transient
proc ::epcorner::deck::Capacitance {measurement criteria} {
    lassign [dict get $measurement windows] rise_from rise_to fall_from fall_to
    return [fill capacitance.ctl [dict create ID [dict get $measurement id] \
        STATIC [Static $measurement] PIN [dict get $measurement pin] \
        STEP [N [dict get $criteria max_step]] TSTOP [N [dict get $measurement tstop]] \
        RISE_FROM [N $rise_from] RISE_TO [N $rise_to] FALL_FROM [N $fall_from] FALL_TO [N $fall_to]]]
}

# Render one level transient: the output levels at fixed times
# A value line needs two numbers, so a level measurement probes at least two outputs.
proc ::epcorner::deck::Level {measurement criteria} {
    set probes {}
    set values {}
    set index 0
    foreach probe [dict get $measurement probes] {
        lassign $probe output time
        lappend probes "meas tran lv_$index find v($output) at=[N $time]"
        lappend values "\$&lv_$index"
        incr index
    }
    if {$index < 2} {::epcorner::fail "[dict get $measurement id]: a level measurement needs two probes"}
    return [fill level.ctl [dict create ID [dict get $measurement id] STATIC [Static $measurement] \
        STEP [N [dict get $criteria max_step]] TSTOP [N [dict get $measurement tstop]] \
        PROBES [join $probes \n] VALUES [join $values]]]
}

# Render rule S on an output pulse that must first reach the supply
# A clock gate's pulse can be cut short or stay a runt, and then has no falling crossing
# after the clock falls, which would fail the when measure and with it the point. The
# edge is timed only once the output reached within half the keep band of the supply
# between from and to, and with stay set it must then hold within the band until to.
# With stay set the rise must also end no later than the pushout allows against the
# rise at the reference separation. That rise is kept from its edge, under the search's
# reference index, so that a search that reuses the reference also reuses it.
proc ::epcorner::deck::High {measurement criteria reference} {
    set vdd [dict get $criteria vdd]
    set band [expr {[dict get $criteria keep_band] * $vdd}]
    set high [dict get $measurement high]
    set to [dict get $high to]
    set rise [expr {[dict get $measurement direction] eq "rise"}]
    return [fill rule_h.ctl [dict create OUTPUT [dict get $measurement output] MIDDLE [N [expr {$vdd / 2}]] \
        EDGE [dict get $measurement direction] \
        SWITCHED [expr {$rise ? "> [N [expr {$vdd - $band}]]" : "< [N $band]"}] \
        REACH [N [expr {$vdd - $band / 2}]] HIGH [N [expr {$vdd - $band}]] \
        FROM [N [dict get $high from]] TO [expr {$to eq "end" ? {$upto_s} : [N $to]}] \
        STAY [expr {[dict get $high stay] ? 1 : 0}] REFERENCE [N [dict get $measurement reference]] \
        LIMIT [N [expr {1 + [dict get $criteria pushout]}]] REF $reference]]
}

# Render the evaluation of one separation: move the edges, simulate and measure
proc ::epcorner::deck::Evaluation {measurement criteria reference} {
    set vdd [dict get $criteria vdd]
    set band [expr {[dict get $criteria keep_band] * $vdd}]
    set output [dict get $measurement output]
    lassign [Moving $measurement] vectors move
    set rise [expr {[dict get $measurement direction] eq "rise"}]
    if {[dict get $measurement rule] eq "S" && [dict exists $measurement high]} {
        set measure [High $measurement $criteria $reference]
        set judge [fill judge_s.ctl [dict create LIMIT [N [expr {1 + [dict get $criteria pushout]}]]]]
        set first 0
    } elseif {[dict get $measurement rule] eq "S"} {
        set measure [fill rule_s.ctl [dict create OUTPUT $output MIDDLE [N [expr {$vdd / 2}]] \
            EDGE [dict get $measurement direction] \
            SWITCHED [expr {$rise ? "> [N [expr {$vdd - $band}]]" : "< [N $band]"}]]]
        set judge [fill judge_s.ctl [dict create LIMIT [N [expr {1 + [dict get $criteria pushout]}]]]]
        set first 0
    } else {
        set low [expr {[dict get $measurement keep] eq "low"}]
        set measure [fill rule_k.ctl [dict create OUTPUT $output EXTREME [expr {$low ? "max" : "min"}] \
            DEVIATION [expr {$low ? "pk - [N $band]" : "[N [expr {$vdd - $band}]] - pk"}] \
            CROSSED [expr {$low ? "pk > [N [expr {$vdd / 2}]]" : "pk < [N [expr {$vdd / 2}]]"}]]]
        set judge [template judge_k.ctl]
        set first 1
    }
    lassign [dict get $measurement trigger] trigger_base trigger_coefficient
    lassign [dict get $measurement end] end_base end_coefficient end_least
    set evaluation [fill eval.ctl [dict create MOVE $move MEASURE $measure STEP [N [dict get $criteria max_step]] \
        END_BASE [N $end_base] END_COEFFICIENT [N $end_coefficient] END_LEAST [N $end_least] \
        TRIGGER_BASE [N $trigger_base] TRIGGER_COEFFICIENT [N $trigger_coefficient] \
        TRIGGER_HALF_RAMP [N [expr {[dict get $measurement trigger_ramp] / 2}]]]]
    return [list $vectors $evaluation $judge $first]
}

# Render one constraint search
# A variant's search starts from its given prediction. A nominal search starts from the
# first of its predictors whose answers the session already holds, or else from the
# plan's guess with the coarse scan step; its own answer is kept for the points after it.
proc ::epcorner::deck::Search {measurement criteria chain reference {held {}}} {
    lassign [Evaluation $measurement $criteria $reference] vectors evaluation judge first
    set predict {}
    set keep {}
    if {[dict exists $measurement prediction]} {
        set guess [dict get $measurement prediction]
        set margin [dict get $measurement margin]
        if {[dict exists $measurement carry]} {
            set predict [Carry $measurement]
            set name [dict get $measurement carry name]
            set keep "  let c_$name = s_hi\n  let ck_$name = 1"
        }
    } else {
        set guess [dict get $measurement guess]
        set margin [dict get $criteria scan_step]
        set predict [Predict $chain [dict get $measurement predictors] $criteria $held]
        if {[llength [dict get $measurement point]]} {
            lassign [dict get $measurement point] i j
            set keep "  let a_${chain}_${i}_$j = s_hi\n  let aok_${chain}_${i}_$j = 1"
        }
    }
    return [fill search.ctl [dict create ID [dict get $measurement id] REF $reference \
        STATIC [Static $measurement 1] VECTORS $vectors EVAL $evaluation JUDGE $judge \
        FIRST_PHASE $first REFERENCE [N [dict get $measurement reference]] \
        GUESS [N $guess] MARGIN [N $margin] PREDICT [join $predict \n] KEEP $keep \
        SCAN_LOW [N [dict get $measurement scan_low]] SCAN_HIGH [N [dict get $measurement scan_high]] \
        SCAN_STEPS [dict get $criteria scan_steps] RESOLUTION [N [dict get $criteria resolution]] \
        ITERATIONS [dict get $criteria iterations]]]
}

# Write the lines that carry a deviation from the answers already found
# carry is {name N base B floor F share S predictors {{{name nominal coefficient} ...} ...}}.
# The first predictor whose answers all exist moves the nominal answer B by the sum of
# each answer's deviation from its own nominal, times its coefficient; its margin is the
# share S of that move, and at least F.
proc ::epcorner::deck::Carry {measurement} {
    set carry [dict get $measurement carry]
    set base [dict get $carry base]
    set lines {}
    foreach predictor [dict get $carry predictors] {
        set known [list "found = 0"]
        set sum {}
        foreach term $predictor {
            lassign $term name nominal coefficient
            lappend known "ck_$name = 1"
            lappend sum "[N $coefficient] * (c_$name - [N $nominal])"
        }
        lappend lines "if [join $known { & }]" "  let guess = [N $base] + [join $sum { + }]" \
            "  let margin = [N [dict get $carry share]] * abs(guess - [N $base])" \
            "  if margin < [N [dict get $carry floor]]" "    let margin = [N [dict get $carry floor]]" "  end" \
            "  let found = 1" end
    }
    return $lines
}

# Render the alter lines that set every gate source of the cell
proc ::epcorner::deck::Shift {measurement} {
    set lines [list "* [dict get $measurement id]"]
    dict for {name value} [dict get $measurement vector] {
        lappend lines "alter @v.xdut.vsh_[string tolower $name]\[dc\] = [N $value]"
    }
    return [join $lines \n]
}

# Write the lines that take the first prediction whose answers exist
# held names the points of the chain that the session searches; a prediction from any
# other point is left out.
proc ::epcorner::deck::Predict {chain predictors criteria held} {
    set lines {}
    foreach predictor $predictors {
        lassign $predictor reach terms step
        set usable 1
        foreach term $terms {
            if {![dict exists $held "[lindex $term 0]_[lindex $term 1]"]} {set usable 0}
        }
        if {!$usable} continue
        set known [list "found = 0"]
        set sum {}
        foreach term $terms {
            lassign $term i j coefficient
            lappend known "aok_${chain}_${i}_$j = 1"
            lappend sum "[N $coefficient] * a_${chain}_${i}_$j"
        }
        set margin [dict get $criteria [dict get {near margin_nominal far scan_step} $reach]]
        lappend lines "if [join $known { & }]" "  let guess = [join $sum { + }]" "  let margin = [N $margin]"
        if {[llength $step]} {
            set change [lmap term $step {
                lassign $term i j coefficient
                string cat [N $coefficient] " * a_${chain}_${i}_$j"
            }]
            lappend lines "  let spread = [N [dict get $criteria margin_share]] * abs([join $change { + }])" \
                "  if spread > margin" "    let margin = spread" "  end"
        }
        lappend lines "  let found = 1" end
    }
    return $lines
}

# Render one probe: a single separation, printing the raw measure
proc ::epcorner::deck::Probe {measurement criteria} {
    lassign [Evaluation $measurement $criteria probe] vectors evaluation
    return [fill probe.ctl [dict create ID [dict get $measurement id] STATIC [Static $measurement 1] \
        VECTORS $vectors EVAL $evaluation SV [N [dict get $measurement separation]]]]
}

# Write one session deck with its run folder
# The folder gets the kit's .spiceinit and the cell's netlist beside the deck. The
# netlist is the shift layer at zero unless the caller gives another one.
proc ::epcorner::deck::write {folder cell job measurements criteria {netlist {}}} {
    variable memory_every
    file mkdir $folder
    file copy -force [::epcorner::kit::path spiceinit] [file join $folder .spiceinit]
    set subckt [::epcorner::kit::subckt $cell]
    if {$netlist eq ""} {set netlist [::epcorner::variant::netlist $cell {}]}
    ::epcorner::spit [file join $folder cell.sp] $netlist

    # Sources and loads named after the cell's ports
    set ports [dict get $subckt ports]
    set sources {}
    set loads {}
    set save {}
    set first {}
    foreach measurement $measurements {
        if {[dict exists $measurement sources]} {set first $measurement; break}
    }
    if {$first eq ""} {::epcorner::fail "$job: no measurement drives the cell"}
    foreach port $ports {
        if {$port in {VDD VSS}} continue
        if {[dict exists $first sources $port]} {
            lappend sources "v$port $port 0 pwl(0 0 1e-9 0)"
            lappend save "i(v$port)"
        } else {
            lappend loads "c$port $port 0 1e-15"
            lappend save "v($port)"
        }
    }

    # Control body, one block a measurement
    # Index the chains and references of the searches, and the points each chain holds
    set chains {}
    set references {}
    set points {}
    set carried {}
    foreach measurement $measurements {
        if {[dict get $measurement kind] ne "search"} continue
        if {![dict exists $measurement chain_key]} {
            ::epcorner::fail "[dict get $measurement id]: a search needs its chain and reference from the plan"
        }
        foreach {field variable} {chain_key chains reference_key references} {
            set key [dict get $measurement $field]
            if {![dict exists [set $variable] $key]} {dict set $variable $key [dict size [set $variable]]}
        }
        if {![dict exists $measurement prediction] && [llength [dict get $measurement point]]} {
            dict set points [dict get $chains [dict get $measurement chain_key]] [join [dict get $measurement point] _] 1
        }
        if {[dict exists $measurement carry]} {lappend carried [dict get $measurement carry name]}
    }

    set body {}
    set count 0
    foreach measurement $measurements {
        switch -- [dict get $measurement kind] {
            delay {lappend body [Delay $measurement $criteria]}
            capacitance {lappend body [Capacitance $measurement $criteria]}
            level {lappend body [Level $measurement $criteria]}
            probe {lappend body [Probe $measurement $criteria]}
            shift {lappend body [Shift $measurement]}
            search {
                set chain [dict get $chains [dict get $measurement chain_key]]
                set held [expr {[dict exists $points $chain] ? [dict get $points $chain] : {}}]
                lappend body [Search $measurement $criteria $chain \
                    [dict get $references [dict get $measurement reference_key]] $held]
            }
            default {::epcorner::fail "unknown measurement kind [dict get $measurement kind]"}
        }
        if {[incr count] % $memory_every == 0} {lappend body "echo @EPC mem\nrusage space"}
    }
    set session {}
    dict for {index held} $points {
        foreach point [dict keys $held] {lappend session "let aok_${index}_$point = 0" "let a_${index}_$point = 0"}
    }
    foreach name $carried {lappend session "let ck_$name = 0" "let c_$name = 0"}
    foreach index [dict values $references] {
        lappend session "let rok_$index = 0" "let rd_$index = 0" "set rr_$index = 0"
    }

    set deck [fill deck.sp [dict create CELL $cell JOB $job SECTION [dict get $criteria process_section] \
        TEMP [dict get $criteria temperature] RELTOL [dict get $criteria reltol] TRTOL [dict get $criteria trtol] \
        VDD [dict get $criteria vdd] SOURCES [join $sources \n] PORTS $ports LOADS [join $loads \n] \
        SAVE [join $save] SESSION [join $session \n] BODY [join $body \n]]]
    ::epcorner::spit [file join $folder deck.sp] $deck
    return [file join $folder deck.sp]
}
