# Kit files of IHP SG13G2

namespace eval ::epcorner::kit {
    variable name ihp-sg13g2
    variable cache
    array set cache {}
}

# Return the kit folder under PDK_ROOT
proc ::epcorner::kit::root {} {
    variable name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::epcorner::fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $path]} {
        ::epcorner::fail "kit $name not found under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $path
}

# Return the path of one kit file
proc ::epcorner::kit::path {which} {
    set relative [dict get {
        celllist libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist
        spice libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
        liberty libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
        lef libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
        verilog libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
        models libs.tech/ngspice/models/cornerMOSlv.lib
        mismatch libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
        mismatch_model libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib
        spiceinit libs.tech/ngspice/.spiceinit
    } $which]
    set path [file join [root] $relative]
    if {![file readable $path]} {::epcorner::fail "kit file missing: $path"}
    return $path
}

# Read the kit's cell list
proc ::epcorner::kit::celllist {} {
    variable cache
    if {![info exists cache(celllist)]} {
        set names {}
        foreach line [split [::epcorner::slurp [path celllist]] \n] {
            set line [string trim $line]
            if {$line ne "" && ![string match #* $line]} {lappend names $line}
        }
        set cache(celllist) $names
    }
    return $cache(celllist)
}

# Confirm every requested cell against the kit's cell list
proc ::epcorner::kit::confirm {cells} {
    set known [celllist]
    set missing {}
    foreach cell $cells {
        if {$cell ni $known} {lappend missing $cell}
    }
    if {[llength $missing]} {
        ::epcorner::fail "not in the kit's cell list ([path celllist]): [join $missing {, }]"
    }
    return $cells
}

# Read one cell's subcircuit: ports, devices and the text itself
proc ::epcorner::kit::subckt {cell} {
    variable cache
    if {[info exists cache(subckt,$cell)]} {return $cache(subckt,$cell)}
    set text [::epcorner::slurp [path spice]]
    if {![regexp -indices -nocase "(?w)^\\.subckt\\s+$cell\\s" $text start]} {
        ::epcorner::fail "no subcircuit $cell in [path spice]"
    }
    set start [lindex $start 0]
    set end [string first "\n.ends" [string tolower $text] $start]
    if {$end < 0} {::epcorner::fail "subcircuit $cell has no .ends in [path spice]"}
    set block [string range $text $start [expr {$end + 5}]]
    set lines [split [string trimright $block] \n]
    set ports [lrange [lindex $lines 0] 2 end]
    set devices {}
    foreach line [lrange $lines 1 end-1] {
        if {![regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> name drain gate source bulk model rest]} {
            ::epcorner::fail "unexpected line in subcircuit $cell: $line"
        }
        set params {}
        foreach pair $rest {
            lassign [split $pair =] key value
            dict set params [string tolower $key] $value
        }
        foreach key {w l} {
            dict set params $key [Scaled [dict get $params $key]]
        }
        lappend devices [dict create name X$name drain $drain gate $gate source $source bulk $bulk \
            model $model params $params line $line]
    }
    set result [dict create cell $cell ports $ports devices $devices text "$block\n"]
    set cache(subckt,$cell) $result
    return $result
}

# Convert a SPICE number with a scale suffix to a plain number
proc ::epcorner::kit::Scaled {word} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $word -> mantissa suffix]} {
        ::epcorner::fail "not a SPICE number: $word"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# Read one macro of the kit LEF: area and pins
proc ::epcorner::kit::lef {cell} {
    variable cache
    if {[info exists cache(lef,$cell)]} {return $cache(lef,$cell)}
    set text [::epcorner::slurp [path lef]]
    set start [string first "\nMACRO $cell\n" $text]
    set end [string first "\nEND $cell\n" $text $start]
    if {$start < 0 || $end < 0} {::epcorner::fail "no macro $cell in [path lef]"}
    set body [string range $text $start $end]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body -> width height]} {
        ::epcorner::fail "macro $cell has no SIZE in [path lef]"
    }
    set pins {}
    foreach {-> pin} [regexp -all -inline {\n  PIN (\S+)} $body] {
        set pinstart [string first "\n  PIN $pin\n" $body]
        set pinbody [string range $body $pinstart [string first "\n  END $pin\n" $body $pinstart]]
        set direction [expr {[regexp {DIRECTION\s+(\w+)} $pinbody -> value] ? [string tolower $value] : ""}]
        set use [expr {[regexp {USE\s+(\w+)} $pinbody -> value] ? [string tolower $value] : "signal"}]
        dict set pins $pin [dict create direction $direction use $use]
    }
    set result [dict create width $width height $height area [expr {$width * $height}] pins $pins]
    set cache(lef,$cell) $result
    return $result
}

# Read the typical Liberty header, up to the first cell group
proc ::epcorner::kit::header {} {
    variable cache
    if {![info exists cache(header)]} {
        set text [::epcorner::slurp [path liberty]]
        set end [string first "cell (" $text]
        if {$end < 0} {::epcorner::fail "no cell group in [path liberty]"}
        set cache(header) [::epcorner::libparse::parse "[string range $text 0 [expr {$end - 1}]]\}"]
    }
    return $cache(header)
}

# Return an index list of a header template
proc ::epcorner::kit::template_index {template axis} {
    set groups [::epcorner::libparse::subgroups [header] lu_table_template $template]
    if {![llength $groups]} {::epcorner::fail "kit header has no lu_table_template $template"}
    set values [::epcorner::libparse::attr [lindex $groups 0] index_$axis]
    if {$values eq ""} {::epcorner::fail "template $template has no index_$axis"}
    return [::epcorner::libparse::numbers $values]
}

# Return the environment every ngspice call runs in
proc ::epcorner::kit::ngspice_env {} {
    return [list PDK ihp-sg13g2 PDK_ROOT [file dirname [root]] OMP_NUM_THREADS 1]
}
