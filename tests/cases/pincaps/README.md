# Pin capacitance report cases

These files are written by the project for the pin capacitance tests (tests/pincaps.test). The cells `cell_a` and `cell_b` and every value are made up for the tests, not taken from a run or from the kit. Every input pin has unequal rise and fall values. The ratios the tests expect are worked out by hand in tests/pincaps.test.

| file | what it holds |
|---|---|
| project.lib | two cells in pF, `cell_a` with inputs D and CLK, `cell_b` with input A, every pin with both ranges |
| project_ff.lib | the same values in a library whose unit is fF |
| kit.lib | the other side of a comparison, in fF, with its own values; CLK of `cell_a` carries no ranges |
| kit_missing_pin.lib | kit.lib without CLK of `cell_a` |
| missing_attribute.lib | project.lib with D of `cell_a` lacking fall_capacitance |
| no_range.lib | project.lib with A of `cell_b` lacking fall_capacitance_range |
| garbled.lib | project.lib with the rise_capacitance of D written `0.0027x1` |
| short_range.lib | project.lib with a rise_capacitance_range of one value on D |
| unknown_unit.lib | project.lib with the unit `(1,nf)` |
