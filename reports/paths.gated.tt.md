# Timed paths of the gated shift register

Made by `bin/epcorner paths --scope ci --design gated` at commit 4955748.

The design is sta/gated_shift.v, constrained by sta/gated_shift.sdc. Yosys mapped it onto the library build/liberty/ci/tt.lib ("epcorner ci scope at tt; every value from the project's own ngspice runs", sha256 05391edaf547...), which gives 1 sg13g2_slgcp_1 and 4 sg13g2_dfrbp_1. OpenSTA timed the mapped netlist, and ngspice simulated the same netlist with the kit's cell netlists through the threshold-shift layer at zero. Each clock-to-capture delay and the clock latency through the gate must agree within 10.0 %.

Result: pass.

## Stimulus

In ngspice, rst_n and en rise just after the first clock edge, and din alternates from then on. The delays are taken on clock edges 5 and 6, where every stage toggles.

## Clock latency

Every delay runs from the 50 % crossing of clk at the port, so the launch side counts the gate's CLK to GCLK delay, as OpenSTA's data arrival time does. The capture side of each check takes the same gate arc. The clock rows below hold OpenSTA's latency at the gate output against the simulated CLK to GCLK delay. OpenSTA takes the late latency for the launch of a setup path and the capture of a hold or removal path, and the early latency for the others.

These rows are gated like the paths. The latency depends on the CLK pin capacitance of the flops behind the gate, which the library states as the charge drawn from the start of an edge to its 50 % crossing, the load that the gate's 50 % delay sees. OpenSTA loads the early latency with the least value of each pin's capacitance range and the late one with the greatest.

| clock | OpenSTA (ps) | ngspice (ps) | error (%) | within 10.0 % |
|---|---|---|---|---|
| early clock clk->clock_gate/GCLK rise | 114.6 | 114.8 | -0.14 | yes |
| late clock clk->clock_gate/GCLK rise | 120.2 | 114.8 | +4.74 | yes |

## Paths

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup _4_/CLK->_5_/D rise | 318.7 | 329.8 | -3.35 | pass |
| setup _4_/CLK->_5_/D fall | 298.6 | 308.7 | -3.28 | pass |
| setup _5_/CLK->_6_/D rise | 318.7 | 329.8 | -3.35 | pass |
| setup _5_/CLK->_6_/D fall | 298.6 | 308.5 | -3.21 | pass |
| setup _6_/CLK->_7_/D rise | 318.7 | 329.8 | -3.36 | pass |
| setup _6_/CLK->_7_/D fall | 298.6 | 308.5 | -3.20 | pass |
| setup _7_/CLK->dout rise | 345.7 | 357.5 | -3.29 | pass |
| setup _7_/CLK->dout fall | 321.9 | 332.4 | -3.17 | pass |
| hold _4_/CLK->_5_/D rise | 308.9 | 329.8 | -6.33 | pass |
| hold _4_/CLK->_5_/D fall | 289.1 | 308.7 | -6.35 | pass |
| hold _5_/CLK->_6_/D rise | 308.9 | 329.8 | -6.33 | pass |
| hold _5_/CLK->_6_/D fall | 289.1 | 308.5 | -6.29 | pass |
| hold _6_/CLK->_7_/D rise | 308.9 | 329.8 | -6.33 | pass |
| hold _6_/CLK->_7_/D fall | 289.1 | 308.5 | -6.28 | pass |
| hold _7_/CLK->dout rise | 337.0 | 357.5 | -5.72 | pass |
| hold _7_/CLK->dout fall | 313.2 | 332.4 | -5.78 | pass |

## Clock-gate checks

OpenSTA times the gate's enable pins with the library's setup_rising and hold_rising tables against the gate's own CLK pin. `report_checks -to` shows each as a path to the enable pin, and the table gives the endpoint as OpenSTA names it. These paths start at an input port, so they have no simulated counterpart.

| check | pin | edge | OpenSTA endpoint | library time (ps) | slack (ps) |
|---|---|---|---|---|---|
| setup | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -94.6 | 1705.4 |
| setup | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -93.8 | 1706.2 |
| hold | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -58.8 | 258.8 |
| hold | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -76.5 | 276.5 |

## Not compared

Paths from an input port have the input delay as their arrival and no cell to simulate. Their slacks are still checked.

- setup din->_4_/D rise: input delay only, no cell to simulate
- setup din->_4_/D fall: input delay only, no cell to simulate
- setup en->clock_gate/GATE rise: input delay only, no cell to simulate
- setup en->clock_gate/GATE fall: input delay only, no cell to simulate
- hold din->_4_/D rise: input delay only, no cell to simulate
- hold din->_4_/D fall: input delay only, no cell to simulate
- hold en->clock_gate/GATE rise: input delay only, no cell to simulate
- hold en->clock_gate/GATE fall: input delay only, no cell to simulate
