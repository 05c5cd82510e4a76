# Timed paths of the scan shift register

Made by `bin/epcorner paths --scope full --design scan --corner stat3_fast` at commit 81da2f8.

The design is sta/scan_shift.v, constrained by sta/scan_shift.sdc. Yosys mapped it onto the library build/liberty/full/stat3_fast.lib ("epcorner full scope at stat3_fast: every arc with each transistor shifted by 3 sigma in its own direction at mos_tt; pin capacitance at zero shift", sha256 87a643a7e744...), which gives 1 sg13g2_slgcp_1 and 3 sg13g2_sdfrbpq_1 and 1 sg13g2_dfrbp_1. OpenSTA timed the mapped netlist, and ngspice simulated the same netlist with the kit's cell netlists through the threshold-shift layer, each cell at the shift vector of the arc it contributes (see Shift vectors). Each clock-to-capture delay and the clock latency through the gate must agree within 10.0 %.

Result: pass.

## Stimulus

In ngspice, rst_n and se rise just after the first clock edge, en and din stay low, and si alternates from then on. The delays are taken on clock edges 5 and 6, where every stage toggles.

## Clock latency

Every delay runs from the 50 % crossing of clk at the port, so the launch side counts the gate's CLK to GCLK delay, as OpenSTA's data arrival time does. The capture side of each check takes the same gate arc. The clock rows below hold OpenSTA's latency at the gate output against the simulated CLK to GCLK delay. OpenSTA takes the late latency for the launch of a setup path and the capture of a hold or removal path, and the early latency for the others.

These rows are gated like the paths. The latency depends on the CLK pin capacitance of the flops behind the gate, which the library states as the charge drawn from the start of an edge to its 50 % crossing, the load that the gate's 50 % delay sees. OpenSTA loads the early latency with the least value of each pin's capacitance range and the late one with the greatest.

| clock | OpenSTA (ps) | ngspice (ps) | error (%) | within 10.0 % |
|---|---|---|---|---|
| early clock clk->clock_gate/GCLK rise | 106.6 | 107.4 | -0.70 | yes |
| late clock clk->clock_gate/GCLK rise | 112.1 | 107.4 | +4.42 | yes |

## Paths

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup scan_2/CLK->_1_/D rise | 276.6 | 284.2 | -2.68 | pass |
| setup scan_2/CLK->_1_/D fall | 283.6 | 291.2 | -2.60 | pass |
| setup _1_/CLK->dout rise | 317.2 | 328.5 | -3.45 | pass |
| setup _1_/CLK->dout fall | 297.1 | 306.9 | -3.18 | pass |
| setup scan_0/CLK->scan_1/D rise | 294.7 | 297.5 | -0.96 | pass |
| setup scan_0/CLK->scan_1/D fall | 298.8 | 303.5 | -1.54 | pass |
| setup scan_0/CLK->scan_1/SCD rise | 294.7 | 297.5 | -0.96 | pass |
| setup scan_0/CLK->scan_1/SCD fall | 298.8 | 303.5 | -1.54 | pass |
| setup scan_1/CLK->scan_2/D rise | 294.7 | 297.6 | -0.97 | pass |
| setup scan_1/CLK->scan_2/D fall | 298.8 | 303.4 | -1.53 | pass |
| setup scan_1/CLK->scan_2/SCD rise | 294.7 | 297.6 | -0.97 | pass |
| setup scan_1/CLK->scan_2/SCD fall | 298.8 | 303.4 | -1.53 | pass |
| hold scan_2/CLK->_1_/D rise | 267.1 | 284.2 | -6.03 | pass |
| hold scan_2/CLK->_1_/D fall | 274.3 | 291.2 | -5.79 | pass |
| hold _1_/CLK->dout rise | 308.9 | 328.5 | -5.98 | pass |
| hold _1_/CLK->dout fall | 288.8 | 306.9 | -5.89 | pass |
| hold scan_0/CLK->scan_1/D rise | 279.3 | 297.5 | -6.13 | pass |
| hold scan_0/CLK->scan_1/D fall | 283.0 | 303.5 | -6.74 | pass |
| hold scan_0/CLK->scan_1/SCD rise | 279.3 | 297.5 | -6.13 | pass |
| hold scan_0/CLK->scan_1/SCD fall | 283.0 | 303.5 | -6.74 | pass |
| hold scan_1/CLK->scan_2/D rise | 279.3 | 297.6 | -6.14 | pass |
| hold scan_1/CLK->scan_2/D fall | 283.0 | 303.4 | -6.74 | pass |
| hold scan_1/CLK->scan_2/SCD rise | 279.3 | 297.6 | -6.14 | pass |
| hold scan_1/CLK->scan_2/SCD fall | 283.0 | 303.4 | -6.74 | pass |

## Clock-gate checks

OpenSTA times the gate's enable pins with the library's setup_rising and hold_rising tables against the gate's own CLK pin. `report_checks -to` shows each as a path to the enable pin, and the table gives the endpoint as OpenSTA names it. These paths start at an input port, so they have no simulated counterpart.

| check | pin | edge | OpenSTA endpoint | library time (ps) | slack (ps) |
|---|---|---|---|---|---|
| setup | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -81.2 | 1718.8 |
| setup | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -77.6 | 1722.4 |
| setup | clock_gate/SCE | rise | rising clock gating-check end-point clocked by clk | -86.0 | 1714.0 |
| setup | clock_gate/SCE | fall | rising clock gating-check end-point clocked by clk | -83.8 | 1716.2 |
| hold | clock_gate/GATE | rise | rising clock gating-check end-point clocked by clk | -72.4 | 272.4 |
| hold | clock_gate/GATE | fall | rising clock gating-check end-point clocked by clk | -92.6 | 292.6 |
| hold | clock_gate/SCE | rise | rising clock gating-check end-point clocked by clk | -78.3 | 278.3 |
| hold | clock_gate/SCE | fall | rising clock gating-check end-point clocked by clk | -101.4 | 301.4 |

## Not compared

Paths from an input port have the input delay as their arrival and no cell to simulate. Their slacks are still checked.

- hold scan_0/SCE fall: the library holds no table for this check, which was left out and stands on signoff/pending
- hold scan_0/SCE rise: the library holds no table for this check, which was left out and stands on signoff/pending
- hold scan_1/SCE fall: the library holds no table for this check, which was left out and stands on signoff/pending
- hold scan_1/SCE rise: the library holds no table for this check, which was left out and stands on signoff/pending
- hold scan_2/SCE fall: the library holds no table for this check, which was left out and stands on signoff/pending
- hold scan_2/SCE rise: the library holds no table for this check, which was left out and stands on signoff/pending
- recovery scan_0/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending
- recovery scan_1/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending
- recovery scan_2/RESET_B rise: the library holds no table for this check, which was left out and stands on signoff/pending
- setup scan_0/SCE fall: the library holds no table for this check, which was left out and stands on signoff/pending
- setup scan_0/SCE rise: the library holds no table for this check, which was left out and stands on signoff/pending
- setup scan_1/SCE fall: the library holds no table for this check, which was left out and stands on signoff/pending
- setup scan_1/SCE rise: the library holds no table for this check, which was left out and stands on signoff/pending
- setup scan_2/SCE fall: the library holds no table for this check, which was left out and stands on signoff/pending
- setup scan_2/SCE rise: the library holds no table for this check, which was left out and stands on signoff/pending
- setup en->clock_gate/GATE rise: input delay only, no cell to simulate
- setup en->clock_gate/GATE fall: input delay only, no cell to simulate
- setup se->clock_gate/SCE rise: input delay only, no cell to simulate
- setup se->clock_gate/SCE fall: input delay only, no cell to simulate
- setup din->scan_0/D rise: input delay only, no cell to simulate
- setup din->scan_0/D fall: input delay only, no cell to simulate
- setup si->scan_0/SCD rise: input delay only, no cell to simulate
- setup si->scan_0/SCD fall: input delay only, no cell to simulate
- hold en->clock_gate/GATE rise: input delay only, no cell to simulate
- hold en->clock_gate/GATE fall: input delay only, no cell to simulate
- hold se->clock_gate/SCE rise: input delay only, no cell to simulate
- hold se->clock_gate/SCE fall: input delay only, no cell to simulate
- hold din->scan_0/D rise: input delay only, no cell to simulate
- hold din->scan_0/D fall: input delay only, no cell to simulate
- hold si->scan_0/SCD rise: input delay only, no cell to simulate
- hold si->scan_0/SCD fall: input delay only, no cell to simulate

## Shift vectors

At stat3_fast every arc has its own shift vector, so ngspice simulated the netlist twice, side by side. In the rise run every flip-flop carries the vector of its rising clock-to-Q arc (cell_rise), and only the rising output delays are kept. In the fall run every flip-flop carries the vector of its falling arc (cell_fall), and only the falling output delays are kept. The clock gate carries the vector of its rising CLK to GCLK arc in both runs, because only rising clock edges are timed through it, and its latency is taken from the rise run. The vectors were read from build/reports/full/stat3_fast/vectors.csv.

| run | cell | arc | transistors | largest shift (mV) |
|---|---|---|---|---|
| rise | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 34 | 50.10 |
| rise | sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | 42 | 50.10 |
| rise | sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 22 | 50.10 |
| fall | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 34 | 50.10 |
| fall | sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | 42 | 50.10 |
| fall | sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 22 | 50.10 |
