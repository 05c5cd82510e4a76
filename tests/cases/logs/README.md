# ngspice log cases

These session logs are written by the project for the result parser tests (tests/results.test) and the shift-layer device check (tests/layercheck.test). Their shape follows what ngspice 45 prints for the project's decks: `.measure` lines, `rusage space` figures and the tagged `@EPC` lines of the templates. The values are made up for the tests, not taken from a run.

| file | what it holds |
|---|---|
| good.log | one delay with two events and one search that closed, then the memory figures |
| truncated.log | a log that stops inside the delay measurement |
| failed_measure.log | a `.measure` that ngspice could not take, inside the delay measurement |
| session_error.log | an unknown subcircuit reported before any measurement |
| garbled_value.log | a value line with a word that is not a number |
| search_fail.log | a search that could not bracket its answer after 24 transients |
| no_end.log | a search without its end line |
| warning.log | a source warning inside the search |
| device_good.log | both device sweeps, each shifted by plus and minus 20 mV |
| device_pmos_unshifted.log | both device sweeps, the PMOS one with its gate unmoved by the shift |
| device_no_pmos.log | a measure that ngspice could not take inside the PMOS sweep, and no end |
| device_short.log | an NMOS sweep that printed one gate voltage too few |
