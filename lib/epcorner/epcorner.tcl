# epcorner package loader
package require Tcl 8.6
package provide epcorner 0.1

namespace eval ::epcorner {
    variable libdir [file dirname [file normalize [info script]]]
    variable top [file dirname [file dirname $libdir]]
}

# Load the stage files in data-flow order
foreach part {util libparse kit spec random variant plan gate latch deck results pool interp tables liberty report reference pincaps checks sidecheck layercheck paths pathdeck pathreport capcheck sensitivity slopes stages corners cornercheck montecarlo lvf assemble cli} {
    set path [file join $::epcorner::libdir $part.tcl]
    if {[file exists $path]} {source $path}
}
unset part path
