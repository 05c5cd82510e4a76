# Deck and template tests

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set spec [dict get $cells cells sg13g2_dfrbp_1]
set grids [::epcorner::plan::grids $criteria]

test templates-1 {no template resets the circuit, which would drop every alter} -body {
    set found {}
    foreach path [glob [file join $top templates *]] {
        foreach line [split [::epcorner::slurp $path] \n] {
            if {[regexp -nocase {^\s*reset\M} $line]} {lappend found "[file tail $path]: $line"}
        }
    }
    set found
} -result {}

test templates-2 {every measurement template ends with destroy all or leaves it to its evaluation} -body {
    set missing {}
    foreach name {delay.ctl capacitance.ctl eval.ctl} {
        if {![string match "*destroy all*" [::epcorner::deck::template $name]]} {lappend missing $name}
    }
    set missing
} -result {}

test fill-1 {an unfilled field fails} -body {
    message {::epcorner::deck::fill delay.ctl {ID x}}
} -match glob -result {*field @*@ is not filled}

test number-1 {a negative number is put in parentheses} -body {
    list [::epcorner::deck::N -1.5e-9] [::epcorner::deck::N 2.5e-12] [::epcorner::deck::N 0]
} -result {(-1.5e-09) 2.5e-12 0}

test write-1 {a session deck sits beside the kit's .spiceinit and the cell netlist} -body {
    set folder [file join [::tcltest::temporaryDirectory] deck-write]
    set measurement [::epcorner::plan::DelayClock $spec $criteria $grids Q 0 0]
    ::epcorner::deck::write $folder sg13g2_dfrbp_1 test [list $measurement] $criteria
    set deck [::epcorner::slurp [file join $folder deck.sp]]
    list [file exists [file join $folder .spiceinit]] \
        [string match "*.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS*" [::epcorner::slurp [file join $folder cell.sp]]] \
        [string match "*.lib cornerMOSlv.lib mos_tt*" $deck] [string match "*.temp 25*" $deck] \
        [string match "*num_threads=1*" $deck] [regexp {(?n)^xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1$} $deck]
} -result {1 1 1 1 1 1}

test write-2 {no instance the project writes carries m=, in the deck or the cell netlist} -body {
    set folder [file join [::tcltest::temporaryDirectory] deck-write]
    lmap name {deck.sp cell.sp} {regexp -nocase -line {^x\S*\s.*\mm\s*=} [::epcorner::slurp [file join $folder $name]]}
} -result {0 0}

test write-4 {the nominal cell netlist is the shift layer with every source at zero} -body {
    set text [::epcorner::slurp [file join [::tcltest::temporaryDirectory] deck-write cell.sp]]
    list [llength [regexp -all -line -inline {^vsh_\S+ \S+ \S+ dc 0$} $text]] [regexp -line {^XN11 net12 g_XN11 } $text]
} -result {34 1}

test write-5 {a netlist given by the caller is written as it is} -body {
    set folder [file join [::tcltest::temporaryDirectory] deck-given]
    set measurement [::epcorner::plan::DelayClock $spec $criteria $grids Q 0 0]
    set kit "* kit\n[dict get [::epcorner::kit::subckt sg13g2_dfrbp_1] text]"
    ::epcorner::deck::write $folder sg13g2_dfrbp_1 test [list $measurement] $criteria $kit
    expr {[::epcorner::slurp [file join $folder cell.sp]] eq $kit}
} -result 1

test write-3 {loads are set in farads from the grid's picofarads} -body {
    set deck [::epcorner::slurp [file join [::tcltest::temporaryDirectory] deck-write deck.sp]]
    regexp -inline {alter @cQ\[capacitance\] = \S+} $deck
} -result {{alter @cQ[capacitance] = 1e-15}}

test predict-1 {a prediction from a point the session does not search is left out} -body {
    set predictors {{near {{2 2 1} {1 3 1} {1 2 -1}}} {far {{2 2 1}}} {far {{1 3 1}}}}
    set lines [::epcorner::deck::Predict 4 $predictors $criteria {2_2 1 1_3 1}]
    list [llength [lsearch -all $lines if*]] [lsearch -inline $lines "if found = 0 & aok_4_2_2 = 1"] \
        [lsearch -inline $lines "if found = 0 & aok_4_1_3 = 1"]
} -result {2 {if found = 0 & aok_4_2_2 = 1} {if found = 0 & aok_4_1_3 = 1}}

test predict-2 {a plane prediction sums its terms and takes the nominal margin} -body {
    set lines [::epcorner::deck::Predict 0 {{near {{1 0 1} {0 1 1} {0 0 -1}}}} $criteria {1_0 1 0_1 1 0_0 1}]
    list [lindex $lines 1] [lindex $lines 2]
} -result [list {  let guess = 1 * a_0_1_0 + 1 * a_0_0_1 + (-1) * a_0_0_0} "  let margin = [::epcorner::deck::N [dict get $criteria margin_nominal]]"]

test search-deck-1 {searches of one chain and trigger ramp share a reference, and a variant search keeps no answer} -body {
    set spec [dict get $cells cells sg13g2_dfrbp_1]
    set arc [lsearch -inline -glob [dict get $spec arcs] {pin D related CLK type setup_rising *}]
    set first [::epcorner::plan::Search $spec $criteria $grids $arc rise_constraint - 0 3]
    set second [::epcorner::plan::Search $spec $criteria $grids $arc rise_constraint - 1 3]
    set variant [::epcorner::plan::Search $spec $criteria $grids $arc rise_constraint - 2 3]
    dict set variant prediction 1e-10
    dict set variant margin 5e-13
    set folder [file join [::tcltest::temporaryDirectory] deck-search]
    set deck [::epcorner::slurp [::epcorner::deck::write $folder sg13g2_dfrbp_1 test [list $first $second $variant] $criteria]]
    list [llength [regexp -all -inline {(?n)^let rok_\d+ = 0$} $deck]] [llength [regexp -all -inline {(?n)^  let a_0_\d_3 = s_hi$} $deck]] \
        [regexp {(?n)^let guess = 1e-10$} $deck] [regexp {(?n)^let margin = 5e-13$} $deck]
} -result {1 2 1 1}

cleanupTests
