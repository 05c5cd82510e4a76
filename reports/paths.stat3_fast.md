# Timed paths of the shift register

Made by `bin/epcorner paths --scope ci --corner stat3_fast` at commit 4955748.

Library build/liberty/ci/stat3_fast.lib, mapped by Yosys, timed by OpenSTA and simulated at transistor level in ngspice. Each cell carries the shift vector of the arc it contributes, as listed under Shift vectors. Each clock-to-capture delay must agree within 10.0 %.

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup _4_/CLK->_5_/D rise | 174.7 | 177.3 | -1.49 | pass |
| setup _4_/CLK->_5_/D fall | 159.5 | 160.9 | -0.90 | pass |
| setup _5_/CLK->_6_/D rise | 174.7 | 177.3 | -1.49 | pass |
| setup _5_/CLK->_6_/D fall | 159.5 | 160.9 | -0.90 | pass |
| setup _6_/CLK->_7_/D rise | 174.7 | 177.4 | -1.49 | pass |
| setup _6_/CLK->_7_/D fall | 159.5 | 160.9 | -0.89 | pass |
| setup _7_/CLK->dout rise | 201.9 | 204.4 | -1.21 | pass |
| setup _7_/CLK->dout fall | 181.4 | 183.3 | -1.03 | pass |
| hold _7_/CLK->dout rise | 201.9 | 204.4 | -1.21 | pass |
| hold _7_/CLK->dout fall | 181.4 | 183.3 | -1.03 | pass |

Not compared: hold _4_/D fall: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: hold _4_/D rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: hold _5_/D fall: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: hold _5_/D rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: hold _6_/D fall: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: hold _6_/D rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: hold _7_/D fall: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: hold _7_/D rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: recovery _4_/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: recovery _5_/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: recovery _6_/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: recovery _7_/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: removal _4_/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: removal _5_/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: removal _6_/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: removal _7_/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending.

Not compared: setup din->_4_/D rise: input delay only, no cell to simulate.

Not compared: setup din->_4_/D fall: input delay only, no cell to simulate.

Result: pass.

## Shift vectors

At stat3_fast every arc has its own shift vector, so ngspice simulated the netlist twice, side by side. In the rise run every flip-flop carries the vector of its rising clock-to-Q arc (cell_rise), and only the rising output delays are kept. In the fall run every flip-flop carries the vector of its falling arc (cell_fall), and only the falling output delays are kept. The vectors were read from build/reports/ci/stat3_fast/vectors.csv.

| run | cell | arc | transistors | largest shift (mV) |
|---|---|---|---|---|
| rise | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 34 | 50.10 |
| fall | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 34 | 50.10 |
