# Timed paths of the shift register

Made by `bin/epcorner paths --scope ci` at commit 4955748.

Library build/liberty/ci/tt.lib, mapped by Yosys, timed by OpenSTA and simulated at transistor level in ngspice. Each clock-to-capture delay must agree within 10.0 %.

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup _4_/CLK->_5_/D rise | 193.7 | 195.3 | -0.80 | pass |
| setup _4_/CLK->_5_/D fall | 173.6 | 174.5 | -0.54 | pass |
| setup _5_/CLK->_6_/D rise | 193.7 | 195.3 | -0.80 | pass |
| setup _5_/CLK->_6_/D fall | 173.6 | 174.6 | -0.55 | pass |
| setup _6_/CLK->_7_/D rise | 193.7 | 195.3 | -0.80 | pass |
| setup _6_/CLK->_7_/D fall | 173.6 | 174.5 | -0.54 | pass |
| setup _7_/CLK->dout rise | 220.8 | 223.0 | -0.97 | pass |
| setup _7_/CLK->dout fall | 197.0 | 198.5 | -0.75 | pass |
| hold _4_/CLK->_5_/D rise | 192.7 | 195.3 | -1.31 | pass |
| hold _4_/CLK->_5_/D fall | 172.8 | 174.5 | -1.00 | pass |
| hold _5_/CLK->_6_/D rise | 192.7 | 195.3 | -1.31 | pass |
| hold _5_/CLK->_6_/D fall | 172.8 | 174.6 | -1.01 | pass |
| hold _6_/CLK->_7_/D rise | 192.7 | 195.3 | -1.32 | pass |
| hold _6_/CLK->_7_/D fall | 172.8 | 174.5 | -1.00 | pass |
| hold _7_/CLK->dout rise | 220.8 | 223.0 | -0.97 | pass |
| hold _7_/CLK->dout fall | 197.0 | 198.5 | -0.75 | pass |

Not compared: setup din->_4_/D rise: input delay only, no cell to simulate.

Not compared: setup din->_4_/D fall: input delay only, no cell to simulate.

Not compared: hold din->_4_/D rise: input delay only, no cell to simulate.

Not compared: hold din->_4_/D fall: input delay only, no cell to simulate.

Result: pass.
