# Statistical corner cases

These files are written by the project for tests/corners.test. The values are made up for the tests and do not come from a run. The transistor names XN11, XP11 and XN10 are those of sg13g2_dfrbp_1, and each file holds the one arc `Q|CLK|rising_edge|cell_rise` at the one point 3.4; the slopes file has a step of one sigma.

| file | what it holds |
|---|---|
| slopes.csv | a sensitivity table of three transistors: XN11 with a positive slope, XP11 with a negative one and XN10 printed alike at both shifts (`+=`) |
| vectors_good.csv | the slow-corner vector of that arc at n = 3, worked out by hand from slopes.csv: 3 times 4.2 mV, minus 3 times 3.1 mV and 3 times 2.5 mV |
| vectors_missing.csv | the same without XN10, which must fail |
| vectors_garbled.csv | a shift of `-9.3mV`, which must fail |
| vectors_repeated.csv | the XN10 row twice, which must fail |
| vectors_header.csv | a header without the sigma and sign columns, which must fail |
