# Error against the kit's tables

namespace eval ::epcorner::reference {
    variable gnuplot gnuplot
    variable header {cell arc timing_type table index own_ps kit_ps}
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    # A kit value this close to zero gives no useful relative error
    variable floor_ps 1.0
    variable most_bins 50
}

# Read signoff's reference csv into a list of entries
proc ::epcorner::reference::read_csv {path} {
    variable header
    set text [::epcorner::slurp $path]
    if {[string trim $text] eq ""} {::epcorner::fail "$path is empty"}
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {set lines [lrange $lines 0 end-1]}

    # Header
    if {[lindex $lines 0] ne [join $header ,]} {
        ::epcorner::fail "$path line 1: header is '[lindex $lines 0]', expected '[join $header ,]'"
    }

    # Rows
    set entries {}
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string first \" $line] >= 0} {::epcorner::fail "$path line $number: quoted fields are not read: '$line'"}
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            ::epcorner::fail "$path line $number: [llength $fields] fields, expected [llength $header] ([join $header ,])"
        }
        set entry [dict create line $number]
        foreach column $header value $fields {
            if {$value eq ""} {::epcorner::fail "$path line $number: $column is empty"}
            if {$column in {own_ps kit_ps} && ![::epcorner::is_number $value]} {
                ::epcorner::fail "$path line $number: $column is not a number: '$value'"
            }
            dict set entry $column $value
        }
        set key [lrange $fields 0 4]
        if {[dict exists $seen $key]} {
            ::epcorner::fail "$path line $number repeats the entry of line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend entries $entry
    }
    if {![llength $entries]} {::epcorner::fail "$path holds no entries"}
    return $entries
}

# Name the table kind of an entry: delay and slew tables by table, constraints by timing type too
proc ::epcorner::reference::kind {timing table} {
    variable delay_tables
    if {$table in $delay_tables} {return $table}
    return $timing.$table
}

# Return the signed error in % of a value against a reference, or "" when the reference is near zero
proc ::epcorner::reference::error_pct {value reference} {
    variable floor_ps
    if {abs($reference) < $floor_ps} {return ""}
    return [expr {100.0 * ($value - $reference) / abs($reference)}]
}

# Group the errors of the csv entries by kind, and by kind and timing type
proc ::epcorner::reference::group {entries} {
    set kinds [dict create]
    set timings [dict create]
    set apart {}
    foreach entry $entries {
        dict with entry {}
        set error [error_pct $own_ps $kit_ps]
        if {$error eq ""} {
            lappend apart $entry
            continue
        }
        set name [kind $timing_type $table]
        set pair [list $error "$cell $arc $timing_type $table \[$index\]"]
        dict lappend kinds $name $pair
        dict lappend timings [list $name $timing_type] $pair
    }
    return [dict create kinds $kinds timings $timings apart $apart]
}

# Interpolate a percentile of a sorted list
proc ::epcorner::reference::percentile {sorted fraction} {
    set count [llength $sorted]
    if {!$count} {::epcorner::fail "percentile of no values"}
    set position [expr {($count - 1) * $fraction}]
    set below [expr {int(floor($position))}]
    set above [expr {min($below + 1, $count - 1)}]
    set low [lindex $sorted $below]
    return [expr {$low + ($position - $below) * ([lindex $sorted $above] - $low)}]
}

# Sum up a list of {error label} pairs
# Ties in least, greatest and worst go to the pair met first.
proc ::epcorner::reference::stats {pairs} {
    if {![llength $pairs]} {::epcorner::fail "no errors to sum up"}
    lassign [lindex $pairs 0] first label
    set least $first
    set least_at $label
    set greatest $first
    set greatest_at $label
    set worst [expr {abs($first)}]
    set worst_at $label
    set signed {}
    set magnitudes {}
    foreach pair $pairs {
        lassign $pair error label
        lappend signed $error
        lappend magnitudes [expr {abs($error)}]
        if {$error < $least} {
            set least $error
            set least_at $label
        }
        if {$error > $greatest} {
            set greatest $error
            set greatest_at $label
        }
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set worst_at $label
        }
    }
    set signed [lsort -real $signed]
    set magnitudes [lsort -real $magnitudes]
    return [dict create count [llength $pairs] median [percentile $signed 0.5] \
        median_abs [percentile $magnitudes 0.5] p90_abs [percentile $magnitudes 0.9] \
        least $least least_at $least_at greatest $greatest greatest_at $greatest_at \
        worst $worst worst_at $worst_at]
}

# Read the parts of signoff's report.json that this report uses
proc ::epcorner::reference::read_report {path corner} {
    if {[catch {package require json} message]} {::epcorner::fail "reading $path needs tcllib's json package: $message"}
    set text [::epcorner::slurp $path]
    if {[catch {::json::json2dict $text} report]} {::epcorner::fail "$path does not parse as JSON: $report"}
    foreach check {arcs reference} {
        if {[catch {dict get $report checks $check items} items]} {::epcorner::fail "$path has no checks.$check.items"}
    }

    # Signoff's own reference lines
    set quoted {}
    foreach item [dict get $report checks reference items] {
        foreach field {name status text} {
            if {![dict exists $item $field]} {::epcorner::fail "$path: a reference item has no $field"}
        }
        lappend quoted [dict get $item name] [dict get $item status] [dict get $item text]
    }
    if {![llength $quoted]} {::epcorner::fail "$path: signoff's reference check holds no item"}
    set notes {}
    if {[dict exists $report checks reference notes]} {set notes [dict get $report checks reference notes]}

    # Arcs items with table and ngspice figures
    set arcs {}
    set without [dict create]
    set elsewhere 0
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item name]} {::epcorner::fail "$path: an arcs item has no name"}
        set name [dict get $item name]
        set parts [split $name /]
        if {![dict exists $item table_ps]} {
            dict incr without [expr {[llength $parts] > 2 ? [lindex $parts 2] : $name}]
            continue
        }
        if {![regexp {^[^/]+/([^/]+)/(delay|slew)/[^/]+/(rise|fall)(/between)?$} $name -> item_corner check edge]} {
            ::epcorner::fail "$path: arcs item $name carries table_ps, but its name is not CELL/CORNER/delay|slew/ARC/rise|fall"
        }
        if {$item_corner ne $corner} {
            incr elsewhere
            continue
        }
        set table [dict get $item table_ps]
        if {![::epcorner::is_number $table]} {::epcorner::fail "$path: arcs item $name: table_ps is not a number: '$table'"}
        if {![dict exists $item ngspice_ps] || ![llength [dict get $item ngspice_ps]]} {
            ::epcorner::fail "$path: arcs item $name has table_ps but no ngspice_ps"
        }
        foreach value [dict get $item ngspice_ps] {
            if {![::epcorner::is_number $value]} {::epcorner::fail "$path: arcs item $name: ngspice_ps is not a number: '$value'"}
        }
        set values [lsort -real [dict get $item ngspice_ps]]
        set kind [expr {$check eq "delay" ? "cell_$edge" : "${edge}_transition"}]
        lappend arcs [dict create name $name kind $kind table $table smallest [lindex $values 0] largest [lindex $values end]]
    }
    if {![llength $arcs]} {::epcorner::fail "$path: no arcs item of corner $corner carries table_ps and ngspice_ps"}

    # Libraries signoff read
    set libraries {}
    if {[dict exists $report inputs]} {
        dict for {input hash} [dict get $report inputs] {
            if {[string match *.lib $input]} {lappend libraries $input $hash}
        }
    }
    return [dict create quoted $quoted notes $notes arcs $arcs without $without elsewhere $elsewhere libraries $libraries]
}

# Group the arcs errors by kind and by the end of ngspice's range they are taken against
proc ::epcorner::reference::group_arcs {arcs} {
    set kinds [dict create]
    set apart {}
    foreach item $arcs {
        foreach end {smallest largest} {
            set error [error_pct [dict get $item table] [dict get $item $end]]
            if {$error eq ""} {
                lappend apart [list [dict get $item name] $end]
                continue
            }
            set kind [dict get $item kind]
            set pairs [expr {[dict exists $kinds $kind $end] ? [dict get $kinds $kind $end] : {}}]
            dict set kinds $kind $end [linsert $pairs end [list $error [dict get $item name]]]
        }
    }
    return [dict create kinds $kinds apart $apart]
}

# Choose a bin width of 1, 2 or 5 times a power of ten that spans the errors in few enough bins
proc ::epcorner::reference::width {span} {
    variable most_bins
    foreach exponent {-2 -1 0 1 2 3 4 5} {
        foreach step {1 2 5} {
            set width [expr {$step * 10.0 ** $exponent}]
            if {$span / $width <= $most_bins} {return $width}
        }
    }
    ::epcorner::fail "errors span [::epcorner::num $span] %, too wide to bin"
}

# Count values into bins shared by all series, each bin half open on the right
proc ::epcorner::reference::bins {series} {
    set all [concat {*}$series]
    if {![llength $all]} {::epcorner::fail "no values to bin"}
    set all [lsort -real $all]
    set size [width [expr {[lindex $all end] - [lindex $all 0]}]]
    set low [expr {floor([lindex $all 0] / $size + 1e-9) * $size}]
    set count [expr {[Bin [lindex $all end] $low $size] + 1}]
    set counts {}
    foreach values $series {
        set row [lrepeat $count 0]
        foreach value $values {
            set bin [expr {min([Bin $value $low $size], $count - 1)}]
            lset row $bin [expr {[lindex $row $bin] + 1}]
        }
        lappend counts $row
    }
    return [dict create width $size low $low counts $counts]
}

# Find the bin of one value
# The small allowance keeps a value on a bin edge in the upper bin despite rounding.
proc ::epcorner::reference::Bin {value low size} {
    return [expr {max(0, int(floor(($value - $low) / $size + 1e-9)))}]
}

# Choose the PNG terminal this gnuplot offers
proc ::epcorner::reference::terminal {} {
    variable gnuplot
    set list [Gnuplot [list -e "set terminal"] ""]
    if {[regexp {\mpngcairo\M} $list]} {return pngcairo}
    if {[regexp {\mpng\M} $list]} {return png}
    ::epcorner::fail "$gnuplot offers neither a pngcairo nor a png terminal"
}

# Run gnuplot on a script given on its input
proc ::epcorner::reference::Gnuplot {arguments script} {
    variable gnuplot
    try {
        set output [exec $gnuplot {*}$arguments << $script 2>@1]
    } trap CHILDSTATUS {output options} {
        ::epcorner::fail "$gnuplot exited with status [lindex [dict get $options -errorcode] 2]: $output"
    } trap POSIX {message} {
        ::epcorner::fail "$gnuplot could not run: $message"
    }
    return $output
}

# Quote a string for gnuplot
proc ::epcorner::reference::Quote {text} {
    return '[string map {' ''} $text]'
}

# Draw one PNG: each panel is a title, the unit counted and a list of {label values} series
proc ::epcorner::reference::plot {path panels terminal} {
    set script [list "set terminal $terminal noenhanced size 900,[expr {340 * [llength $panels]}]" \
        "set output [Quote $path]" "set multiplot layout [llength $panels],1" \
        "set style fill solid 0.6 border -1" "set xlabel 'error (%)'" "set grid ytics" "set format y '%g'"]
    set number 0
    foreach panel $panels {
        lassign $panel title unit series
        set binned [bins [lmap one $series {lindex $one 1}]]
        set size [dict get $binned width]
        set low [dict get $binned low]
        set count [llength [lindex [dict get $binned counts] 0]]
        set share [expr {$size / [llength $series]}]
        set high [expr {$low + $count * $size}]
        set most [tcl::mathfunc::max {*}[concat {*}[dict get $binned counts]]]
        lappend script "set title [Quote $title]" "set ylabel [Quote $unit]" \
            "set xrange \[$low:$high\]" "set yrange \[0:[expr {int(ceil($most * 1.15)) + 1}]\]" \
            [expr {$most <= 10 ? "set ytics 1" : "set ytics autofreq"}] \
            [expr {[llength $series] > 1 ? "set key below horizontal" : "unset key"}] "unset arrow"
        if {$low < 0 && $high > 0} {lappend script "set arrow from 0, graph 0 to 0, graph 1 nohead dashtype 2 front"}

        # Data blocks, the series side by side within each bin
        set plots {}
        foreach one $series counts [dict get $binned counts] {
            set block "\$data[incr number]"
            lappend script "$block << EOD"
            set offset [expr {([llength $plots] + 0.5) * $share}]
            set bin 0
            foreach value $counts {
                lappend script [format "%.6g %d %.6g" [expr {$low + $bin * $size + $offset}] $value $share]
                incr bin
            }
            lappend script EOD
            lappend plots "$block using 1:2:3 with boxes title [Quote [lindex $one 0]]"
        }
        lappend script "plot [join $plots {, }]"
    }
    lappend script "unset multiplot" "set output"

    # Run and check the picture
    file delete $path
    set output [Gnuplot {} [join $script \n]]
    if {[string trim $output] ne ""} {::epcorner::fail "gnuplot printed while drawing $path: [string trim $output]"}
    if {![file exists $path] || [file size $path] < 8} {::epcorner::fail "gnuplot wrote no picture $path"}
    set channel [open $path rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {::epcorner::fail "$path is not a PNG"}
    return $path
}

# Format the figures of one row
proc ::epcorner::reference::Cells {stats} {
    dict with stats {}
    return [list $count [format %+.2f $median] [format %.2f $median_abs] [format %.2f $p90_abs] \
        [format %+.2f $least] [format %+.2f $greatest] [format %.2f $worst] $worst_at]
}

# Count a noun
proc ::epcorner::reference::Count {count one many} {
    return "$count [expr {$count == 1 ? $one : $many}]"
}

# Order kinds: delay and slew tables first, then constraints
proc ::epcorner::reference::Order {kinds} {
    variable delay_tables
    set first [lmap name $delay_tables {expr {$name in $kinds ? $name : [continue]}}]
    return [concat $first [lsort [lmap name $kinds {expr {$name in $delay_tables ? [continue] : $name}}]]]
}

# Write the report and its pictures from one signoff out folder
proc ::epcorner::reference::write {folder out made} {
    variable floor_ps

    # Inputs
    set found [glob -nocomplain -directory [file join $folder models] reference.*.csv]
    if {[llength $found] != 1} {
        ::epcorner::fail "expected one models/reference.CORNER.csv in $folder, found [llength $found]"
    }
    set csv [lindex $found 0]
    regexp {^reference\.(.+)\.csv$} [file tail $csv] -> corner
    set entries [read_csv $csv]
    ::epcorner::say "reference: read [llength $entries] entries from $csv"
    set json [file join $folder report.json]
    set report [read_report $json $corner]
    ::epcorner::say "reference: read [llength [dict get $report arcs]] arcs items with table and ngspice figures from $json"

    # Figures
    set kit [group $entries]
    set arcs [group_arcs [dict get $report arcs]]
    set kinds [Order [lsort -unique [concat [dict keys [dict get $kit kinds]] [dict keys [dict get $arcs kinds]]]]]
    set terminal [terminal]
    set pictures [file join $out reference]
    file mkdir $pictures
    foreach old [glob -nocomplain -directory $pictures *.png] {file delete $old}

    # Pictures
    foreach name $kinds {
        set panels {}
        if {[dict exists $kit kinds $name]} {
            set errors [lmap pair [dict get $kit kinds $name] {lindex $pair 0}]
            lappend panels [list "$name: own tables against the kit's typical tables, corner $corner, [llength $errors] entries" entries \
                [list [list "own against kit" $errors]]]
        }
        if {[dict exists $arcs kinds $name]} {
            set series {}
            dict for {end pairs} [dict get $arcs kinds $name] {
                lappend series [list "against ngspice's $end value" [lmap pair $pairs {lindex $pair 0}]]
            }
            lappend panels [list "$name: own tables against signoff's ngspice runs (arcs items)" items $series]
        }
        set path [plot [file join $pictures $name.png] $panels $terminal]
        ::epcorner::say "reference: wrote $path"
    }

    # Text
    set lines [list "# Error against the kit's typical tables" "" \
        "This report reads the signoff out folder `$folder`. Its `models/[file tail $csv]` holds each entry of the library's tables at corner $corner beside the kit's typical table at the same index, and the arcs items of its `report.json` hold the points of the delay and slew tables that signoff simulated again in ngspice. The report shows how the errors spread. Signoff judges the median, and its own line is quoted below unchanged." ""]
    if {[llength [dict get $report libraries]]} {
        set named [lmap {input hash} [dict get $report libraries] {format "`%s` (sha256 %s)" $input [string range $hash 0 11]}]
        lappend lines "Signoff's report names the libraries [join $named {, }]." ""
    }
    lappend lines "The error of an entry is (own - kit) / |kit| in %, so a positive error means the library's value is the larger. Delay and slew tables are grouped by table whatever their timing type, and split by timing type in further rows. Constraint tables are grouped by timing type and table. An entry whose kit value lies within [::epcorner::num $floor_ps] ps of zero has no useful relative error, so it is listed apart with its difference in ps. Medians and percentiles interpolate between the sorted errors. The worst error is the largest in magnitude, and a tie goes to the entry met first in the csv." ""

    # Signoff's own line
    lappend lines "## Signoff's reference check" "" "Quoted from `checks.reference` of `report.json`:" ""
    foreach {name status text} [dict get $report quoted] {lappend lines "> $name ($status): $text" ">"}
    foreach note [dict get $report notes] {lappend lines "> Note: $note" ">"}
    set lines [lrange $lines 0 end-1]
    lappend lines ""

    # Kit table
    set heads "| table | timing type | entries | median % | median of magnitude % | 90th percentile of magnitude % | least % | greatest % | worst magnitude % | worst entry | histogram |"
    lappend lines "## Against the kit's tables" "" $heads "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach name $kinds {
        if {![dict exists $kit kinds $name]} continue
        set picture "\[$name.png\](reference/$name.png)"
        set timings [lsort -unique [lmap key [dict keys [dict get $kit timings]] {expr {[lindex $key 0] eq $name ? [lindex $key 1] : [continue]}}]]
        if {[string first . $name] >= 0} {
            lassign [split $name .] timing table
            lappend lines [::epcorner::report::row [list $table $timing {*}[Cells [stats [dict get $kit kinds $name]]] $picture]]
            continue
        }
        set timing [expr {[llength $timings] == 1 ? [lindex $timings 0] : "all"}]
        lappend lines [::epcorner::report::row [list $name $timing {*}[Cells [stats [dict get $kit kinds $name]]] $picture]]
        if {[llength $timings] == 1} continue
        foreach timing $timings {
            lappend lines [::epcorner::report::row [list $name $timing {*}[Cells [stats [dict get $kit timings [list $name $timing]]]] ""]]
        }
    }
    lappend lines ""
    set apart [dict get $kit apart]
    if {[llength $apart]} {
        lappend lines "[Count [llength $apart] entry entries] [expr {[llength $apart] == 1 ? "has" : "have"}] a kit value within [::epcorner::num $floor_ps] ps of zero and are left out of the figures above." "" \
            "| cell | arc | timing type | table | index | own (ps) | kit (ps) | own - kit (ps) |" "|---|---|---|---|---|---|---|---|"
        foreach entry $apart {
            dict with entry {}
            lappend lines [::epcorner::report::row [list $cell $arc $timing_type $table $index $own_ps $kit_ps [format %+.2f [expr {$own_ps - $kit_ps}]]]]
        }
    } else {
        lappend lines "No entry has a kit value within [::epcorner::num $floor_ps] ps of zero."
    }
    lappend lines ""

    # Arcs table
    lappend lines "## Against signoff's ngspice runs" "" \
        "Each arcs item gives the library's value at one point and the range of values that signoff's ngspice runs found there, a single value when the range is a point. The error of the table is taken against the smallest and against the largest value of the range, in rows of their own. An item whose name ends in `between` lies between grid points." "" \
        "| table | ngspice value | items | median % | median of magnitude % | 90th percentile of magnitude % | least % | greatest % | worst magnitude % | worst item |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach name $kinds {
        if {![dict exists $arcs kinds $name]} continue
        dict for {end pairs} [dict get $arcs kinds $name] {
            lappend lines [::epcorner::report::row [list $name $end {*}[Cells [stats $pairs]]]]
        }
    }
    lappend lines ""
    foreach pair [dict get $arcs apart] {
        lassign $pair name end
        lappend lines "Left out: $name against ngspice's $end value, which lies within [::epcorner::num $floor_ps] ps of zero." ""
    }
    set without [dict get $report without]
    if {[dict size $without]} {
        set counted [lmap {check count} $without {format "%d %s" $count $check}]
        lappend lines "Arcs items that carry no table and ngspice figures are not in this report: [join $counted {, }]." ""
    }
    if {[dict get $report elsewhere]} {
        lappend lines "This report leaves out [Count [dict get $report elsewhere] "arcs item" "arcs items"] of another corner than $corner." ""
    }

    # Histograms
    lappend lines "## Histograms" "" "Each picture counts the errors of one kind in bins of equal width in %. Where a kind has arcs items, their panel lies below the panel of the kit's tables." ""
    foreach name $kinds {lappend lines "!\[$name\](reference/$name.png)" ""}

    set path [file join $out reference.md]
    ::epcorner::spit $path [::epcorner::report::headed [join $lines \n] $made]
    ::epcorner::say "reference: wrote $path"
    return $path
}

# Run the reference command
proc ::epcorner::reference::command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope full build build out reports}] options
    dict with options {}
    switch -- $scope {
        full {set name epcorner_full}
        ci {set name epcorner}
        default {::epcorner::fail "unknown scope $scope, expected full or ci"}
    }
    set made [::epcorner::report::heading [string trim "bin/epcorner reference [join $arguments]"]]
    set folder [file join $build signoff $name]
    if {![file isdirectory $folder]} {::epcorner::fail "no signoff out folder $folder; run signoff first"}
    return [write $folder $out $made]
}
