# Clock-gate recipes

namespace eval ::epcorner::plan::gate {
    # Keys a clock-gate cell entry must give
    variable keys {clock enable test internal statetable}
}
