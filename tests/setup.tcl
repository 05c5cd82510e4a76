# Shared set-up of the test files

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

# Keep every file a test writes out of the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] epcorner-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
lappend auto_path [file join $top lib]
package require epcorner
set cases [file join $here cases]

# Read a test input the project wrote
proc case {path} {
    return [::epcorner::slurp [file join $::cases $path]]
}

# Return the error message of a script, or its result when it succeeds
proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

# Load the project's spec files
proc load_spec {} {
    set criteria [::epcorner::spec::criteria [file join $::top spec criteria.tcl]]
    set cells [::epcorner::spec::cells [file join $::top spec cells.tcl]]
    return [list $criteria $cells]
}
