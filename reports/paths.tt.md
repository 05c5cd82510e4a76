# Timed paths of the shift register

Made by `bin/epcorner paths --scope ci` at commit 1f09377.

Library build/liberty/ci/tt.lib, mapped by Yosys, timed by OpenSTA and simulated at transistor level in ngspice. Each clock-to-capture delay must agree within 10.0 %.

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup _4_/CLK->_5_/D rise | 194.7 | 195.3 | -0.29 | pass |
| setup _4_/CLK->_5_/D fall | 174.5 | 174.5 | -0.03 | pass |
| setup _5_/CLK->_6_/D rise | 194.7 | 195.3 | -0.29 | pass |
| setup _5_/CLK->_6_/D fall | 174.5 | 174.6 | -0.03 | pass |
| setup _6_/CLK->_7_/D rise | 194.7 | 195.3 | -0.29 | pass |
| setup _6_/CLK->_7_/D fall | 174.5 | 174.5 | -0.02 | pass |
| setup _7_/CLK->dout rise | 220.8 | 223.0 | -0.97 | pass |
| setup _7_/CLK->dout fall | 197.0 | 198.5 | -0.75 | pass |
| hold _4_/CLK->_5_/D rise | 194.7 | 195.3 | -0.29 | pass |
| hold _4_/CLK->_5_/D fall | 174.5 | 174.5 | -0.03 | pass |
| hold _5_/CLK->_6_/D rise | 194.7 | 195.3 | -0.29 | pass |
| hold _5_/CLK->_6_/D fall | 174.5 | 174.6 | -0.03 | pass |
| hold _6_/CLK->_7_/D rise | 194.7 | 195.3 | -0.29 | pass |
| hold _6_/CLK->_7_/D fall | 174.5 | 174.5 | -0.02 | pass |
| hold _7_/CLK->dout rise | 220.8 | 223.0 | -0.97 | pass |
| hold _7_/CLK->dout fall | 197.0 | 198.5 | -0.75 | pass |

Not compared: setup din->_4_/D rise: input delay only, no cell to simulate.

Not compared: setup din->_4_/D fall: input delay only, no cell to simulate.

Not compared: hold din->_4_/D rise: input delay only, no cell to simulate.

Not compared: hold din->_4_/D fall: input delay only, no cell to simulate.

Result: pass.
