# Latch recipes

namespace eval ::epcorner::plan::latch {
    # Keys a latch cell entry must give
    variable keys {enable data clear latch enable_function clear_function}
}
