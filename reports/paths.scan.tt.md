# Timed paths of the scan shift register

Made by `bin/epcorner paths --scope full --design scan` at commit a65126f.

The design is sta/scan_shift.v, constrained by sta/scan_shift.sdc. Yosys mapped it onto the library build/liberty/full/tt.lib ("epcorner full scope at tt; every value from the project's own ngspice runs", sha256 47bac0e73213...), which gives 1 sg13g2_slgcp_1 and 3 sg13g2_sdfrbpq_1 and 1 sg13g2_dfrbp_1. OpenSTA timed the mapped netlist, and ngspice simulated the same netlist with the kit's cell netlists through the threshold-shift layer at zero. Each clock-to-capture delay must agree within 10.0 %. The clock latency through the gate is reported against the same figure but not gated (below).

Result: pass.

## Stimulus

In ngspice, rst_n and se rise just after the first clock edge, en and din stay low, and si alternates from then on. The delays are taken on clock edges 5 and 6, where every stage toggles.

## Clock latency

Every delay runs from the 50 % crossing of clk at the port, so the launch side counts the gate's CLK to GCLK delay, as OpenSTA's data arrival time does. The capture side of each check takes the same gate arc. The clock rows below hold OpenSTA's latency at the gate output against the simulated CLK to GCLK delay. OpenSTA takes the late latency for the launch of a setup path and the capture of a hold or removal path, and the early latency for the others.

These rows are not gated. NLDM gives each flop's CLK pin one capacitance, its charge over the whole swing, while much of that charge arrives after the 50 % point of the edge. The gate's 50 % delay into the real flops is therefore shorter than into that capacitance, and the slower tail of its edge lengthens each CLK to Q by about as much. A row that misses 10.0 % stands on `signoff/pending` as `figure:gate-clock-latency`.

| clock | OpenSTA (ps) | ngspice (ps) | error (%) | within 10.0 % |
|---|---|---|---|---|
| early clock clk->clock_gate/GCLK rise | 127.9 | 114.8 | +11.45 | no |
| late clock clk->clock_gate/GCLK rise | 127.9 | 114.8 | +11.45 | no |

## Paths

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup scan_2/CLK->_1_/D rise | 315.3 | 309.9 | +1.74 | pass |
| setup scan_2/CLK->_1_/D fall | 321.4 | 316.2 | +1.64 | pass |
| setup _1_/CLK->dout rise | 357.9 | 357.5 | +0.10 | pass |
| setup _1_/CLK->dout fall | 334.2 | 332.4 | +0.53 | pass |
| setup scan_0/CLK->scan_1/D rise | 332.1 | 323.9 | +2.53 | pass |
| setup scan_0/CLK->scan_1/D fall | 336.8 | 329.0 | +2.37 | pass |
| setup scan_0/CLK->scan_1/SCD rise | 332.1 | 323.9 | +2.53 | pass |
| setup scan_0/CLK->scan_1/SCD fall | 336.8 | 329.0 | +2.37 | pass |
| setup scan_1/CLK->scan_2/D rise | 332.1 | 323.9 | +2.52 | pass |
| setup scan_1/CLK->scan_2/D fall | 336.8 | 329.0 | +2.37 | pass |
| setup scan_1/CLK->scan_2/SCD rise | 332.1 | 323.9 | +2.52 | pass |
| setup scan_1/CLK->scan_2/SCD fall | 336.8 | 329.0 | +2.37 | pass |
| hold scan_2/CLK->_1_/D rise | 315.3 | 309.9 | +1.74 | pass |
| hold scan_2/CLK->_1_/D fall | 321.4 | 316.2 | +1.64 | pass |
| hold _1_/CLK->dout rise | 357.9 | 357.5 | +0.10 | pass |
| hold _1_/CLK->dout fall | 334.2 | 332.4 | +0.53 | pass |
| hold scan_0/CLK->scan_1/D rise | 332.1 | 323.9 | +2.53 | pass |
| hold scan_0/CLK->scan_1/D fall | 336.8 | 329.0 | +2.37 | pass |
| hold scan_0/CLK->scan_1/SCD rise | 332.1 | 323.9 | +2.53 | pass |
| hold scan_0/CLK->scan_1/SCD fall | 336.8 | 329.0 | +2.37 | pass |
| hold scan_1/CLK->scan_2/D rise | 332.1 | 323.9 | +2.52 | pass |
| hold scan_1/CLK->scan_2/D fall | 336.8 | 329.0 | +2.37 | pass |
| hold scan_1/CLK->scan_2/SCD rise | 332.1 | 323.9 | +2.52 | pass |
| hold scan_1/CLK->scan_2/SCD fall | 336.8 | 329.0 | +2.37 | pass |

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
- hold se->scan_0/SCE rise: input delay only, no cell to simulate
- hold se->scan_0/SCE fall: input delay only, no cell to simulate
- hold se->scan_1/SCE rise: input delay only, no cell to simulate
- hold se->scan_1/SCE fall: input delay only, no cell to simulate
- hold se->scan_2/SCE rise: input delay only, no cell to simulate
- hold se->scan_2/SCE fall: input delay only, no cell to simulate
