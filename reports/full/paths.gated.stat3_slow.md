# Timed paths of the gated shift register

Made by `bin/epcorner paths --scope full --design gated --corner stat3_slow` at commit 81da2f8.

The design is sta/gated_shift.v, constrained by sta/gated_shift.sdc. Yosys mapped it onto the library build/liberty/full/stat3_slow.lib ("epcorner full scope at stat3_slow: every arc with each transistor shifted by 3 sigma in its own direction at mos_tt; pin capacitance at zero shift", sha256 e91c3800fd4e...), which gives 1 sg13g2_slgcp_1 and 4 sg13g2_dfrbp_1. OpenSTA timed the mapped netlist, and ngspice simulated the same netlist with the kit's cell netlists through the threshold-shift layer, each cell at the shift vector of the arc it contributes (see Shift vectors). Each clock-to-capture delay and the clock latency through the gate must agree within 10.0 %.

Result: pass.

## Stimulus

In ngspice, rst_n and en rise just after the first clock edge, and din alternates from then on. The delays are taken on clock edges 5 and 6, where every stage toggles.

## Clock latency

Every delay runs from the 50 % crossing of clk at the port, so the launch side counts the gate's CLK to GCLK delay, as OpenSTA's data arrival time does. The capture side of each check takes the same gate arc. The clock rows below hold OpenSTA's latency at the gate output against the simulated CLK to GCLK delay. OpenSTA takes the late latency for the launch of a setup path and the capture of a hold or removal path, and the early latency for the others.

These rows are gated like the paths. The latency depends on the CLK pin capacitance of the flops behind the gate, which the library states as the charge drawn from the start of an edge to its 50 % crossing, the load that the gate's 50 % delay sees. OpenSTA loads the early latency with the least value of each pin's capacitance range and the late one with the greatest.

| clock | OpenSTA (ps) | ngspice (ps) | error (%) | within 10.0 % |
|---|---|---|---|---|
| early clock clk->clock_gate/GCLK rise | 123.4 | 123.0 | +0.29 | yes |
| late clock clk->clock_gate/GCLK rise | 129.3 | 123.0 | +5.08 | yes |

## Paths

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup _4_/CLK->_5_/D rise | 349.8 | 360.2 | -2.89 | pass |
| setup _4_/CLK->_5_/D fall | 325.0 | 336.1 | -3.30 | pass |
| setup _5_/CLK->_6_/D rise | 349.8 | 360.1 | -2.87 | pass |
| setup _5_/CLK->_6_/D fall | 325.0 | 335.7 | -3.18 | pass |
| setup _6_/CLK->_7_/D rise | 349.8 | 360.2 | -2.87 | pass |
| setup _6_/CLK->_7_/D fall | 325.0 | 335.7 | -3.18 | pass |
| setup _7_/CLK->dout rise | 376.8 | 388.8 | -3.08 | pass |
| setup _7_/CLK->dout fall | 350.1 | 361.5 | -3.16 | pass |
| hold _4_/CLK->_5_/D fall | 314.9 | 336.1 | -6.31 | pass |
| hold _5_/CLK->_6_/D fall | 314.9 | 335.7 | -6.19 | pass |
| hold _6_/CLK->_7_/D fall | 314.9 | 335.7 | -6.19 | pass |
| hold _7_/CLK->dout rise | 367.6 | 388.8 | -5.45 | pass |
| hold _7_/CLK->dout fall | 340.8 | 361.5 | -5.73 | pass |

## Clock-gate checks

OpenSTA times the gate's enable pins with the library's setup_rising and hold_rising tables against the gate's own CLK pin. `report_checks -to` shows each as a path to the enable pin, and the table gives the endpoint as OpenSTA names it. These paths start at an input port, so they have no simulated counterpart.

| check | pin | edge | OpenSTA endpoint | library time (ps) | slack (ps) |
|---|---|---|---|---|---|
| setup | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -109.4 | 1690.6 |
| setup | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -112.3 | 1687.7 |
| hold | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -46.7 | 246.7 |
| hold | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -62.1 | 262.1 |

## Not compared

Paths from an input port have the input delay as their arrival and no cell to simulate. Their slacks are still checked.

- hold _4_/D rise: the library holds no table for this check, which was left out and stands on signoff/pending
- hold _5_/D rise: the library holds no table for this check, which was left out and stands on signoff/pending
- hold _6_/D rise: the library holds no table for this check, which was left out and stands on signoff/pending
- hold _7_/D rise: the library holds no table for this check, which was left out and stands on signoff/pending
- setup din->_4_/D rise: input delay only, no cell to simulate
- setup din->_4_/D fall: input delay only, no cell to simulate
- setup en->clock_gate/GATE rise: input delay only, no cell to simulate
- setup en->clock_gate/GATE fall: input delay only, no cell to simulate
- hold din->_4_/D fall: input delay only, no cell to simulate
- hold en->clock_gate/GATE rise: input delay only, no cell to simulate
- hold en->clock_gate/GATE fall: input delay only, no cell to simulate

## Shift vectors

At stat3_slow every arc has its own shift vector, so ngspice simulated the netlist twice, side by side. In the rise run every flip-flop carries the vector of its rising clock-to-Q arc (cell_rise), and only the rising output delays are kept. In the fall run every flip-flop carries the vector of its falling arc (cell_fall), and only the falling output delays are kept. The clock gate carries the vector of its rising CLK to GCLK arc in both runs, because only rising clock edges are timed through it, and its latency is taken from the rise run. The vectors were read from build/reports/full/stat3_slow/vectors.csv.

| run | cell | arc | transistors | largest shift (mV) |
|---|---|---|---|---|
| rise | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 34 | 50.10 |
| rise | sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 22 | 50.10 |
| fall | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 34 | 50.10 |
| fall | sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 22 | 50.10 |
