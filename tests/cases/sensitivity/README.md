# Sensitivity table cases

These tables are written by the project for the tests in tests/sensitivity.test. The values are made up for the tests and do not come from a run. The transistor names XN11 and XP11 are those of sg13g2_dfrbp_1. Every row sits at point 3.4, the reference point that the reader takes when it is given no slope grid, with a step of one sigma. Most cases are `good.csv` with the one change that the table below names. The tests expect every case except `good.csv`, `slope_inside.csv` and `zero_inside.csv` to fail with a message that names the file and the line, or the missing row.

| file | what it holds |
|---|---|
| good.csv | four consistent rows, two transistors on the cell_rise and cell_fall arcs, one of them `+=` |
| missing_row.csv | no row for XP11 on cell_fall |
| header_only.csv | the header and no row |
| slope_text.csv | a slope of `n/a` |
| bad_header.csv | a header with minus and plus swapped |
| short_line.csv | a row without its sign |
| repeated.csv | the XP11 cell_rise row twice |
| sign_wrong.csv | a `-` sign on a row whose plus value is the larger |
| slope_wrong.csv | a slope of the wrong sign |
| unknown_arc.csv | a fall_transition arc, which the cell is not expected to have |
| unknown_cell.csv | a row of sg13g2_dlhq_1, which is not expected |
| unknown_transistor.csv | a transistor XP99 |
| sigma_zero.csv | a sigma of 0 |
| sign_word.csv | a sign of `=` |
| slope_inside.csv | one row whose values give a slope of 0.0009 ns/mV, printed as 0.000900008, which is 8.9e-6 relative off and reads |
| slope_past.csv | the same row with a slope of 0.00090001, which is 1.1e-5 relative off and fails |
| zero_inside.csv | one `+=` row with a slope of 9e-16, below the absolute limit of 1e-15, which reads |
| zero_past.csv | the same row with a slope of 1.1e-15, just above that limit, which fails |

A reader checks the printed slope against the slope it takes again from the printed sigma, minus and plus. The two may differ by 1e-5 of their size, because the slope itself is printed to six digits, or by 1e-15 ns/mV, which only matters when the slope is zero. A `+=` row has equal printed values, so its slope must be zero.
