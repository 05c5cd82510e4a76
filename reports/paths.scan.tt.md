# Timed paths of the scan shift register

Made by `bin/epcorner paths --scope full --design scan` at commit 81da2f8.

The design is sta/scan_shift.v, constrained by sta/scan_shift.sdc. Yosys mapped it onto the library build/liberty/full/tt.lib ("epcorner full scope at tt; every value from the project's own ngspice runs", sha256 6a529214df9f...), which gives 1 sg13g2_slgcp_1 and 3 sg13g2_sdfrbpq_1 and 1 sg13g2_dfrbp_1. OpenSTA timed the mapped netlist, and ngspice simulated the same netlist with the kit's cell netlists through the threshold-shift layer at zero. Each clock-to-capture delay and the clock latency through the gate must agree within 10.0 %.

Result: pass.

## Stimulus

In ngspice, rst_n and se rise just after the first clock edge, en and din stay low, and si alternates from then on. The delays are taken on clock edges 5 and 6, where every stage toggles.

## Clock latency

Every delay runs from the 50 % crossing of clk at the port, so the launch side counts the gate's CLK to GCLK delay, as OpenSTA's data arrival time does. The capture side of each check takes the same gate arc. The clock rows below hold OpenSTA's latency at the gate output against the simulated CLK to GCLK delay. OpenSTA takes the late latency for the launch of a setup path and the capture of a hold or removal path, and the early latency for the others.

These rows are gated like the paths. The latency depends on the CLK pin capacitance of the flops behind the gate, which the library states as the charge drawn from the start of an edge to its 50 % crossing, the load that the gate's 50 % delay sees. OpenSTA loads the early latency with the least value of each pin's capacitance range and the late one with the greatest.

| clock | OpenSTA (ps) | ngspice (ps) | error (%) | within 10.0 % |
|---|---|---|---|---|
| early clock clk->clock_gate/GCLK rise | 114.5 | 114.8 | -0.23 | yes |
| late clock clk->clock_gate/GCLK rise | 120.3 | 114.8 | +4.83 | yes |

## Paths

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup scan_2/CLK->_1_/D rise | 301.9 | 309.9 | -2.58 | pass |
| setup scan_2/CLK->_1_/D fall | 308.0 | 316.2 | -2.59 | pass |
| setup _1_/CLK->dout rise | 345.8 | 357.5 | -3.28 | pass |
| setup _1_/CLK->dout fall | 322.0 | 332.4 | -3.14 | pass |
| setup scan_0/CLK->scan_1/D rise | 320.8 | 323.9 | -0.96 | pass |
| setup scan_0/CLK->scan_1/D fall | 323.9 | 329.0 | -1.55 | pass |
| setup scan_0/CLK->scan_1/SCD rise | 320.8 | 323.9 | -0.96 | pass |
| setup scan_0/CLK->scan_1/SCD fall | 323.9 | 329.0 | -1.55 | pass |
| setup scan_1/CLK->scan_2/D rise | 320.8 | 323.9 | -0.97 | pass |
| setup scan_1/CLK->scan_2/D fall | 323.9 | 329.0 | -1.55 | pass |
| setup scan_1/CLK->scan_2/SCD rise | 320.8 | 323.9 | -0.97 | pass |
| setup scan_1/CLK->scan_2/SCD fall | 323.9 | 329.0 | -1.55 | pass |
| hold scan_2/CLK->_1_/D rise | 291.8 | 309.9 | -5.84 | pass |
| hold scan_2/CLK->_1_/D fall | 298.2 | 316.2 | -5.69 | pass |
| hold _1_/CLK->dout rise | 337.0 | 357.5 | -5.74 | pass |
| hold _1_/CLK->dout fall | 313.2 | 332.4 | -5.79 | pass |
| hold scan_0/CLK->scan_1/D rise | 304.5 | 323.9 | -5.99 | pass |
| hold scan_0/CLK->scan_1/D fall | 307.3 | 329.0 | -6.60 | pass |
| hold scan_0/CLK->scan_1/SCD rise | 304.5 | 323.9 | -5.99 | pass |
| hold scan_0/CLK->scan_1/SCD fall | 307.3 | 329.0 | -6.60 | pass |
| hold scan_1/CLK->scan_2/D rise | 304.5 | 323.9 | -6.00 | pass |
| hold scan_1/CLK->scan_2/D fall | 307.3 | 329.0 | -6.59 | pass |
| hold scan_1/CLK->scan_2/SCD rise | 304.5 | 323.9 | -6.00 | pass |
| hold scan_1/CLK->scan_2/SCD fall | 307.3 | 329.0 | -6.59 | pass |

## Clock-gate checks

OpenSTA times the gate's enable pins with the library's setup_rising and hold_rising tables against the gate's own CLK pin. `report_checks -to` shows each as a path to the enable pin, and the table gives the endpoint as OpenSTA names it. These paths start at an input port, so they have no simulated counterpart.

| check | pin | edge | OpenSTA endpoint | library time (ps) | slack (ps) |
|---|---|---|---|---|---|
| setup | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -94.6 | 1705.4 |
| setup | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -93.8 | 1706.2 |
| setup | clock_gate/SCE | rise | rising clock gating-check end-point clocked by clk | -100.1 | 1699.9 |
| setup | clock_gate/SCE | fall | rising clock gating-check end-point clocked by clk | -101.8 | 1698.2 |
| hold | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -58.8 | 258.8 |
| hold | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -76.5 | 276.5 |
| hold | clock_gate/SCE | rise | rising clock gating-check end-point clocked by clk | -64.0 | 264.0 |
| hold | clock_gate/SCE | fall | rising clock gating-check end-point clocked by clk | -84.5 | 284.5 |

## Not compared

Paths from an input port have the input delay as their arrival and no cell to simulate. Their slacks are still checked.

- setup en->clock_gate/GATE rise: input delay only, no cell to simulate
- setup en->clock_gate/GATE fall: input delay only, no cell to simulate
- setup se->clock_gate/SCE rise: input delay only, no cell to simulate
- setup se->clock_gate/SCE fall: input delay only, no cell to simulate
- setup din->scan_0/D rise: input delay only, no cell to simulate
- setup din->scan_0/D fall: input delay only, no cell to simulate
- setup si->scan_0/SCD rise: input delay only, no cell to simulate
- setup si->scan_0/SCD fall: input delay only, no cell to simulate
- setup se->scan_0/SCE rise: input delay only, no cell to simulate
- setup se->scan_0/SCE fall: input delay only, no cell to simulate
- setup se->scan_1/SCE rise: input delay only, no cell to simulate
- setup se->scan_1/SCE fall: input delay only, no cell to simulate
- setup se->scan_2/SCE rise: input delay only, no cell to simulate
- setup se->scan_2/SCE fall: input delay only, no cell to simulate
- hold en->clock_gate/GATE rise: input delay only, no cell to simulate
- hold en->clock_gate/GATE fall: input delay only, no cell to simulate
- hold se->clock_gate/SCE rise: input delay only, no cell to simulate
- hold se->clock_gate/SCE fall: input delay only, no cell to simulate
- hold din->scan_0/D rise: input delay only, no cell to simulate
- hold din->scan_0/D fall: input delay only, no cell to simulate
- hold si->scan_0/SCD rise: input delay only, no cell to simulate
- hold si->scan_0/SCD fall: input delay only, no cell to simulate
- hold se->scan_0/SCE rise: input delay only, no cell to simulate
- hold se->scan_0/SCE fall: input delay only, no cell to simulate
- hold se->scan_1/SCE rise: input delay only, no cell to simulate
- hold se->scan_1/SCE fall: input delay only, no cell to simulate
- hold se->scan_2/SCE rise: input delay only, no cell to simulate
- hold se->scan_2/SCE fall: input delay only, no cell to simulate
