# Clock-gate holds at the middle point

Made by `bin/epcorner gate-holds --scope ci --build build` at commit 9c53d27 with uncommitted changes.

The clock gate sg13g2_slgcp_1 holds its enable in a latch that is open while CLK is low, and GCLK is CLK and the latched enable. This report runs each hold of the enable pin at the middle of its table, with both slews at 0.3294 ns. It runs the written value, a separation 1 ps short of it, and one 30 % short of it (the written value less 0.3 times its magnitude). Sign-off expects the cell to be disturbed at 30 % short, and the point 1 ps short shows the output just past the limit that the search found. The test pin is held low.

GCLK is sampled every 2 ps from the start of the CLK rise, and every time is given from the 50 % point of the CLK rise. A negative hold means that the enable may change before that point. The rule column is the verdict of the search's own rule at that separation. You can run the report again with the command above after a run of the same scope.

## Cell

The kit's transistor netlist of the cell was read to confirm its function. CLK drives two inverters in series. GATE and SCE meet in a NOR gate, whose output a transmission gate passes while CLK is low to an inverter that drives int_GATE, and a keeper switched by the outputs of the two clock inverters holds that node while CLK is high. GCLK is the NAND of CLK and int_GATE through an inverter. This agrees with the statetable and the state function of the kit's Liberty, which the written Liberty follows. The one difference is clock_gate_test_pin, which the kit writes as a quoted string and which is written here as the boolean true.

## Enabling edge

The enable rises after CLK rises. GCLK must stay within 0.12 V of its low level from the start of the CLK rise (rule K), so a pulse of any height fails.

| separation | value (ns) | GCLK highest (V) | at (ns) | rule K |
|---|---|---|---|---|
| 30 % short | -0.16087 | 1.200 | 0.339 | fail |
| 1 ps short | -0.12475 | 1.200 | 0.440 | fail |
| written | -0.12375 | 0.001 | 0.443 | pass |

At 1 ps short the latch already takes the enable and passes a whole GCLK pulse of 1.200 V, not a runt.

## Disabling edge

The enable falls after CLK rises, and the GCLK pulse must not be cut short. GCLK must reach 1.14 V no more than 10 % later after CLK starts to rise than at the reference separation, and stay above 1.08 V from then until CLK starts to fall. Its fall after CLK falls may be at most 10 % later than at the reference separation of 5.0 ns (rule S with a high window).

The first peak is GCLK's highest level, after it rose through half the supply, before it first falls by more than 10 mV. When GCLK never reaches half the supply, the first peak is its highest level. The lowest level is taken after that peak until CLK starts to fall.

| separation | value (ns) | GCLK first peak (V) | at (ns) | GCLK lowest after it (V) | at (ns) | GCLK fall after CLK falls (ps) | rule S |
|---|---|---|---|---|---|---|---|
| reference | 5.00000 | 1.200 | 0.342 | 1.200 | 0.342 | 155.93 | reference |
| 30 % short | -0.15204 | 0.023 | 0.139 | -0.000 | 0.280 | not timed | fail |
| 1 ps short | -0.11795 | 1.200 | 0.489 | 1.200 | 0.489 | not timed | fail |
| written | -0.11695 | 1.200 | 0.445 | 1.200 | 0.445 | 155.93 | pass |

The holds of the test pin and the other points of the tables are not run here.
