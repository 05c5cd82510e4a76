# Timed paths of the scan shift register

Made by `bin/epcorner paths --scope full --design scan --corner stat3_slow` at commit 81da2f8.

The design is sta/scan_shift.v, constrained by sta/scan_shift.sdc. Yosys mapped it onto the library build/liberty/full/stat3_slow.lib ("epcorner full scope at stat3_slow: every arc with each transistor shifted by 3 sigma in its own direction at mos_tt; pin capacitance at zero shift", sha256 e91c3800fd4e...), which gives 1 sg13g2_slgcp_1 and 3 sg13g2_sdfrbpq_1 and 1 sg13g2_dfrbp_1. OpenSTA timed the mapped netlist, and ngspice simulated the same netlist with the kit's cell netlists through the threshold-shift layer, each cell at the shift vector of the arc it contributes (see Shift vectors). Each clock-to-capture delay and the clock latency through the gate must agree within 10.0 %.

Result: pass.

## Stimulus

In ngspice, rst_n and se rise just after the first clock edge, en and din stay low, and si alternates from then on. The delays are taken on clock edges 5 and 6, where every stage toggles.

## Clock latency

Every delay runs from the 50 % crossing of clk at the port, so the launch side counts the gate's CLK to GCLK delay, as OpenSTA's data arrival time does. The capture side of each check takes the same gate arc. The clock rows below hold OpenSTA's latency at the gate output against the simulated CLK to GCLK delay. OpenSTA takes the late latency for the launch of a setup path and the capture of a hold or removal path, and the early latency for the others.

These rows are gated like the paths. The latency depends on the CLK pin capacitance of the flops behind the gate, which the library states as the charge drawn from the start of an edge to its 50 % crossing, the load that the gate's 50 % delay sees. OpenSTA loads the early latency with the least value of each pin's capacitance range and the late one with the greatest.

| clock | OpenSTA (ps) | ngspice (ps) | error (%) | within 10.0 % |
|---|---|---|---|---|
| early clock clk->clock_gate/GCLK rise | 123.4 | 123.1 | +0.28 | yes |
| late clock clk->clock_gate/GCLK rise | 129.4 | 123.1 | +5.15 | yes |

## Paths

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup scan_2/CLK->_1_/D rise | 331.2 | 339.8 | -2.53 | pass |
| setup scan_2/CLK->_1_/D fall | 335.3 | 344.2 | -2.59 | pass |
| setup _1_/CLK->dout rise | 376.9 | 388.8 | -3.05 | pass |
| setup _1_/CLK->dout fall | 350.1 | 361.5 | -3.15 | pass |
| setup scan_0/CLK->scan_1/D rise | 350.8 | 354.5 | -1.06 | pass |
| setup scan_0/CLK->scan_1/D fall | 352.0 | 357.6 | -1.57 | pass |
| setup scan_0/CLK->scan_1/SCD rise | 350.8 | 354.5 | -1.06 | pass |
| setup scan_0/CLK->scan_1/SCD fall | 352.0 | 357.6 | -1.57 | pass |
| setup scan_1/CLK->scan_2/D rise | 350.8 | 354.6 | -1.06 | pass |
| setup scan_1/CLK->scan_2/D fall | 352.0 | 357.6 | -1.57 | pass |
| setup scan_1/CLK->scan_2/SCD rise | 350.8 | 354.6 | -1.06 | pass |
| setup scan_1/CLK->scan_2/SCD fall | 352.0 | 357.6 | -1.57 | pass |
| hold scan_2/CLK->_1_/D fall | 324.9 | 344.2 | -5.61 | pass |
| hold _1_/CLK->dout rise | 367.5 | 388.8 | -5.47 | pass |
| hold _1_/CLK->dout fall | 340.8 | 361.5 | -5.73 | pass |
| hold scan_0/CLK->scan_1/D rise | 333.7 | 354.5 | -5.88 | pass |
| hold scan_0/CLK->scan_1/D fall | 334.4 | 357.6 | -6.49 | pass |
| hold scan_0/CLK->scan_1/SCD rise | 333.7 | 354.5 | -5.88 | pass |
| hold scan_0/CLK->scan_1/SCD fall | 334.4 | 357.6 | -6.49 | pass |
| hold scan_1/CLK->scan_2/D rise | 333.7 | 354.6 | -5.89 | pass |
| hold scan_1/CLK->scan_2/D fall | 334.4 | 357.6 | -6.49 | pass |
| hold scan_1/CLK->scan_2/SCD rise | 333.7 | 354.6 | -5.89 | pass |
| hold scan_1/CLK->scan_2/SCD fall | 334.4 | 357.6 | -6.49 | pass |

## Clock-gate checks

OpenSTA times the gate's enable pins with the library's setup_rising and hold_rising tables against the gate's own CLK pin. `report_checks -to` shows each as a path to the enable pin, and the table gives the endpoint as OpenSTA names it. These paths start at an input port, so they have no simulated counterpart.

| check | pin | edge | OpenSTA endpoint | library time (ps) | slack (ps) |
|---|---|---|---|---|---|
| setup | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -109.4 | 1690.6 |
| setup | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -112.3 | 1687.7 |
| setup | clock_gate/SCE | rise | rising clock gating-check end-point clocked by clk | -115.7 | 1684.3 |
| setup | clock_gate/SCE | fall | rising clock gating-check end-point clocked by clk | -121.2 | 1678.8 |
| hold | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -46.7 | 246.7 |
| hold | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -62.1 | 262.1 |
| hold | clock_gate/SCE | rise | rising clock gating-check end-point clocked by clk | -51.2 | 251.2 |
| hold | clock_gate/SCE | fall | rising clock gating-check end-point clocked by clk | -69.4 | 269.4 |

## Not compared

Paths from an input port have the input delay as their arrival and no cell to simulate. Their slacks are still checked.

- hold _1_/D rise: the library holds no table for this check, which was left out and stands on signoff/pending
- hold scan_0/SCE rise: the library holds no table for this check, which was left out and stands on signoff/pending
- hold scan_1/SCE rise: the library holds no table for this check, which was left out and stands on signoff/pending
- hold scan_2/SCE rise: the library holds no table for this check, which was left out and stands on signoff/pending
- recovery scan_0/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending
- recovery scan_1/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending
- recovery scan_2/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending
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
- hold se->scan_0/SCE fall: input delay only, no cell to simulate
- hold se->scan_1/SCE fall: input delay only, no cell to simulate
- hold se->scan_2/SCE fall: input delay only, no cell to simulate

## Shift vectors

At stat3_slow every arc has its own shift vector, so ngspice simulated the netlist twice, side by side. In the rise run every flip-flop carries the vector of its rising clock-to-Q arc (cell_rise), and only the rising output delays are kept. In the fall run every flip-flop carries the vector of its falling arc (cell_fall), and only the falling output delays are kept. The clock gate carries the vector of its rising CLK to GCLK arc in both runs, because only rising clock edges are timed through it, and its latency is taken from the rise run. The vectors were read from build/reports/full/stat3_slow/vectors.csv.

| run | cell | arc | transistors | largest shift (mV) |
|---|---|---|---|---|
| rise | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 34 | 50.10 |
| rise | sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | 42 | 50.10 |
| rise | sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 22 | 50.10 |
| fall | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 34 | 50.10 |
| fall | sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | 42 | 50.10 |
| fall | sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 22 | 50.10 |
