# Reference report cases

These files are written by the project for the reference report tests (tests/reference.test). The folder `signoff` stands for a signoff out folder: its `models/reference.tt.csv` has the header and columns of the csv that signoff writes, and its `report.json` holds the fields of signoff's report that the report reads. The cell `cell_a`, the values and the quoted texts are made up for the tests, not taken from a run. The figures the tests expect are worked out by hand in tests/reference.test.

| file | what it holds |
|---|---|
| signoff/models/reference.tt.csv | five cell_rise entries of two timing types, and eight hold entries with kit values at, inside and outside 1 ps of zero |
| signoff/report.json | three delay and slew items of corner tt, one of corner ff, two items without figures and one reference line |
| empty.csv | nothing |
| header_only.csv | the header and no entry |
| header_short.csv | a header and a row without the kit_ps column |
| row_short.csv | a row that lacks its last column |
| garbled_own.csv | an own_ps that is not a number |
| garbled_kit.csv | a kit_ps of nan |
| empty_cell.csv | a row with an empty cell name |
| repeated.csv | the same entry twice |
| quoted.csv | an arc name in quotes that holds a comma |
| garbled.json | JSON cut short |
| no_arcs.json | a report without an arcs check |
| no_reference.json | a reference check with no item |
| no_ngspice.json | an item with table_ps and no ngspice_ps |
| garbled_ngspice.json | an ngspice_ps value that is not a number |
| bad_name.json | an item with table_ps whose name is no delay or slew |
| no_table_items.json | arcs items none of which carries table_ps |
