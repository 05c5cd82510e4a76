# Seeded random draws for Monte Carlo samples

# Tcl's own rand() is one stream for the whole interpreter, so a sample would depend on
# what was drawn before it. Every sample here has its own generator instead: PCG32, the
# XSH RR output on a 64-bit linear congruential state (M. E. O'Neill, PCG: A Family of
# Simple Fast Space-Efficient Statistically Good Algorithms for Random Number
# Generation, 2014), seeded from the FNV-1a hash of the cell name and sample index and
# set on the stream of the base seed. Normal draws come from the Box-Muller transform
# (G. E. P. Box and M. E. Muller, A Note on the Generation of Random Normal Deviates,
# Annals of Mathematical Statistics 29, 1958).

namespace eval ::epcorner::random {
    variable mask64 0xFFFFFFFFFFFFFFFF
    variable mask32 0xFFFFFFFF
    variable multiplier 6364136223846793005
    variable fnv_offset 0xcbf29ce484222325
    variable fnv_prime 0x100000001b3
    variable pi 3.14159265358979323846
}

# Return the 64-bit FNV-1a hash of a string's UTF-8 bytes
proc ::epcorner::random::fnv1a64 {text} {
    variable mask64
    variable fnv_offset
    variable fnv_prime
    set hash [expr {$fnv_offset}]
    binary scan [encoding convertto utf-8 $text] cu* bytes
    foreach byte $bytes {
        set hash [expr {(($hash ^ $byte) * $fnv_prime) & $mask64}]
    }
    return $hash
}

# Return a generator seeded as pcg32_srandom_r of the reference code: state, sequence
proc ::epcorner::random::generator {initstate initseq} {
    variable mask64
    foreach {name value} [list initstate $initstate initseq $initseq] {
        if {![string is entier -strict $value] || $value < 0} {
            ::epcorner::fail "generator $name must be a whole number of zero or more: '$value'"
        }
    }
    set state [dict create state 0 inc [expr {(($initseq << 1) | 1) & $mask64}]]
    Next state
    dict set state state [expr {([dict get $state state] + $initstate) & $mask64}]
    Next state
    return $state
}

# Return the next 32-bit output of a generator held in the caller's variable
proc ::epcorner::random::Next {name} {
    variable mask64
    variable mask32
    variable multiplier
    upvar 1 $name generator
    set old [dict get $generator state]
    dict set generator state [expr {($old * $multiplier + [dict get $generator inc]) & $mask64}]
    set shifted [expr {((($old >> 18) ^ $old) >> 27) & $mask32}]
    set rotation [expr {$old >> 59}]
    return [expr {(($shifted >> $rotation) | ($shifted << ((-$rotation) & 31))) & $mask32}]
}

# Return the next 32-bit output
proc ::epcorner::random::next {name} {
    upvar 1 $name generator
    return [Next generator]
}

# Return a uniform draw in (0, 1) from the next output: (k + 0.5) / 2^32
proc ::epcorner::random::uniform {name} {
    upvar 1 $name generator
    return [expr {([Next generator] + 0.5) / 4294967296.0}]
}

# Return count standard normal draws by the Box-Muller transform
# Each pair of uniforms u1, u2 gives sqrt(-2 ln u1) cos(2 pi u2) and then the same radius
# times sin(2 pi u2); an odd count drops the last sine.
proc ::epcorner::random::normals {name count} {
    variable pi
    upvar 1 $name generator
    if {![string is integer -strict $count] || $count < 0} {::epcorner::fail "normal draw count must be zero or more: '$count'"}
    set result {}
    while {[llength $result] < $count} {
        set u1 [uniform generator]
        set u2 [uniform generator]
        set radius [expr {sqrt(-2.0 * log($u1))}]
        lappend result [expr {$radius * cos(2.0 * $pi * $u2)}]
        if {[llength $result] < $count} {lappend result [expr {$radius * sin(2.0 * $pi * $u2)}]}
    }
    return $result
}

# Return the generator of one sample
# The state is seeded from the FNV-1a hash of "CELL:INDEX" and the stream is the base
# seed, so a sample depends on nothing but its base seed, cell and index.
proc ::epcorner::random::sample {base cell index} {
    foreach {name value} [list "base seed" $base "sample index" $index] {
        if {![string is integer -strict $value] || $value < 0} {
            ::epcorner::fail "$name must be a whole number of zero or more: '$value'"
        }
    }
    if {$cell eq ""} {::epcorner::fail "a sample needs a cell name"}
    return [generator [fnv1a64 "$cell:$index"] $base]
}
