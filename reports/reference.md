# Error against the kit's typical tables

Made by `bin/epcorner reference --scope full --build build --out reports` at commit 81da2f8.

This report reads the signoff out folder `build/signoff/epcorner_full`. Its `models/reference.tt.csv` holds each entry of the library's tables at corner tt beside the kit's typical table at the same index, and the arcs items of its `report.json` hold the points of the delay and slew tables that signoff simulated again in ngspice. The report shows how the errors spread. Signoff judges the median, and its own line is quoted below unchanged.

Signoff's report names the libraries `build/liberty/full/tt.lib` (sha256 6a529214df9f), `liberty/full/tt.lib` (sha256 6a529214df9f).

The error of an entry is (own - kit) / |kit| in %, so a positive error means the library's value is the larger. Delay and slew tables are grouped by table whatever their timing type, and split by timing type in further rows. Constraint tables are grouped by timing type and table. An entry whose kit value lies within 1 ps of zero has no useful relative error, so it is listed apart with its difference in ps. Medians and percentiles interpolate between the sorted errors. The worst error is the largest in magnitude, and a tie goes to the entry met first in the csv.

## Signoff's reference check

Quoted from `checks.reference` of `report.json`:

> tt/plain (pass): 2.269 % (at most 25), the median of 3906 entries; sg13g2_dfrbp_2 is furthest, at 3.02%
>
> Note: corner tt: constraints, whose definitions vary, are 9% from the kit's at the median and are not judged here

## Against the kit's tables

| table | timing type | entries | median % | median of magnitude % | 90th percentile of magnitude % | least % | greatest % | worst magnitude % | worst entry | histogram |
|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | all | 945 | -2.63 | 2.78 | 5.74 | -10.83 | +8.73 | 10.83 | sg13g2_dfrbp_2 CLK-Q_N rising_edge cell_rise [1 0] | [cell_rise.png](reference/cell_rise.png) |
| cell_rise | combinational | 126 | -1.17 | 1.42 | 3.48 | -6.00 | +8.73 | 8.73 | sg13g2_slgcp_1 CLK-GCLK combinational cell_rise [6 1] |  |
| cell_rise | falling_edge | 63 | -3.47 | 3.47 | 4.67 | -6.17 | -1.49 | 6.17 | sg13g2_dllrq_1 GATE_N-Q falling_edge cell_rise [1 0] |  |
| cell_rise | preset | 315 | -2.51 | 2.80 | 5.74 | -10.10 | +5.42 | 10.10 | sg13g2_sdfbbp_1 RESET_B-Q_N preset cell_rise [1 0] |  |
| cell_rise | rising_edge | 441 | -3.07 | 3.07 | 5.99 | -10.83 | +0.21 | 10.83 | sg13g2_dfrbp_2 CLK-Q_N rising_edge cell_rise [1 0] |  |
| cell_fall | all | 1008 | -2.82 | 2.98 | 5.75 | -10.78 | +7.18 | 10.78 | sg13g2_dfrbp_2 CLK-Q rising_edge cell_fall [1 0] | [cell_fall.png](reference/cell_fall.png) |
| cell_fall | clear | 378 | -2.40 | 2.63 | 5.49 | -9.49 | +7.18 | 9.49 | sg13g2_sdfrbpq_1 RESET_B-Q clear cell_fall [1 0] |  |
| cell_fall | combinational | 126 | -1.95 | 2.38 | 4.24 | -5.59 | +6.90 | 6.90 | sg13g2_slgcp_1 CLK-GCLK combinational cell_fall [6 1] |  |
| cell_fall | falling_edge | 63 | -1.52 | 1.52 | 3.07 | -5.04 | +0.03 | 5.04 | sg13g2_dllrq_1 GATE_N-Q falling_edge cell_fall [1 0] |  |
| cell_fall | rising_edge | 441 | -3.59 | 3.59 | 6.33 | -10.78 | +0.67 | 10.78 | sg13g2_dfrbp_2 CLK-Q rising_edge cell_fall [1 0] |  |
| rise_transition | all | 945 | -0.99 | 1.20 | 8.70 | -13.06 | +37.26 | 37.26 | sg13g2_dfrbp_2 RESET_B-Q_N preset rise_transition [0 1] | [rise_transition.png](reference/rise_transition.png) |
| rise_transition | combinational | 126 | -0.97 | 0.99 | 6.33 | -8.53 | +7.04 | 8.53 | sg13g2_dllrq_1 D-Q combinational rise_transition [3 0] |  |
| rise_transition | falling_edge | 63 | -1.12 | 1.12 | 5.96 | -6.55 | -0.59 | 6.55 | sg13g2_dllrq_1 GATE_N-Q falling_edge rise_transition [2 0] |  |
| rise_transition | preset | 315 | -0.63 | 1.30 | 25.64 | -13.06 | +37.26 | 37.26 | sg13g2_dfrbp_2 RESET_B-Q_N preset rise_transition [0 1] |  |
| rise_transition | rising_edge | 441 | -1.16 | 1.20 | 7.47 | -11.80 | +1.97 | 11.80 | sg13g2_dfrbp_2 CLK-Q rising_edge rise_transition [6 2] |  |
| fall_transition | all | 1008 | -1.46 | 1.79 | 5.38 | -15.14 | +15.10 | 15.14 | sg13g2_sdfrbpq_1 RESET_B-Q clear fall_transition [2 0] | [fall_transition.png](reference/fall_transition.png) |
| fall_transition | clear | 378 | -1.22 | 1.55 | 4.98 | -15.14 | +15.10 | 15.14 | sg13g2_sdfrbpq_1 RESET_B-Q clear fall_transition [2 0] |  |
| fall_transition | combinational | 126 | -1.27 | 1.31 | 5.62 | -10.33 | +3.36 | 10.33 | sg13g2_slgcp_1 CLK-GCLK combinational fall_transition [1 0] |  |
| fall_transition | falling_edge | 63 | -1.40 | 1.40 | 6.09 | -8.42 | -0.90 | 8.42 | sg13g2_dllrq_1 GATE_N-Q falling_edge fall_transition [6 0] |  |
| fall_transition | rising_edge | 441 | -1.86 | 2.25 | 5.43 | -11.63 | +8.84 | 11.63 | sg13g2_dfrbp_2 CLK-Q rising_edge fall_transition [6 0] |  |
| fall_constraint | hold_rising | 536 | +3.49 | 9.98 | 31.88 | -1287.75 | +218.77 | 1287.75 | sg13g2_slgcp_1 CLK-SCE hold_rising fall_constraint [4 6] | [hold_rising.fall_constraint.png](reference/hold_rising.fall_constraint.png) |
| rise_constraint | hold_rising | 568 | +2.89 | 10.96 | 66.57 | -1033.32 | +6292.83 | 6292.83 | sg13g2_sdfbbp_1 CLK-SCE hold_rising rise_constraint [2 6] | [hold_rising.rise_constraint.png](reference/hold_rising.rise_constraint.png) |
| fall_constraint | min_pulse_width | 96 | -51.15 | 51.15 | 83.07 | -89.36 | +38.63 | 89.36 | sg13g2_sdfbbp_1 CLK-CLK min_pulse_width fall_constraint [7] | [min_pulse_width.fall_constraint.png](reference/min_pulse_width.fall_constraint.png) |
| rise_constraint | min_pulse_width | 40 | -63.29 | 63.29 | 84.60 | -87.94 | +10.20 | 87.94 | sg13g2_slgcp_1 CLK-CLK min_pulse_width rise_constraint [7] | [min_pulse_width.rise_constraint.png](reference/min_pulse_width.rise_constraint.png) |
| rise_constraint | recovery_rising | 259 | +3.51 | 7.12 | 29.52 | -189.07 | +468.40 | 468.40 | sg13g2_sdfbbp_1 CLK-RESET_B recovery_rising rise_constraint [2 4] | [recovery_rising.rise_constraint.png](reference/recovery_rising.rise_constraint.png) |
| rise_constraint | removal_rising | 293 | -2.62 | 7.72 | 36.96 | -1041.76 | +242.76 | 1041.76 | sg13g2_dllrq_1 GATE_N-RESET_B removal_rising rise_constraint [6 4] | [removal_rising.rise_constraint.png](reference/removal_rising.rise_constraint.png) |
| fall_constraint | setup_rising | 553 | +2.07 | 6.07 | 57.71 | -34.86 | +1261.56 | 1261.56 | sg13g2_sdfbbp_1 CLK-SCD@SCE setup_rising fall_constraint [1 5] | [setup_rising.fall_constraint.png](reference/setup_rising.fall_constraint.png) |
| rise_constraint | setup_rising | 539 | +4.15 | 6.23 | 30.59 | -147.02 | +731.76 | 731.76 | sg13g2_sdfbbp_1 CLK-SCE setup_rising rise_constraint [1 6] | [setup_rising.rise_constraint.png](reference/setup_rising.rise_constraint.png) |

7 entries have a kit value within 1 ps of zero and are left out of the figures above.

| cell | arc | timing type | table | index | own (ps) | kit (ps) | own - kit (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-D | hold_rising | fall_constraint | 0 2 | 24.54 | -0.123033 | +24.66 |
| sg13g2_dfrbp_2 | CLK-D | hold_rising | fall_constraint | 0 2 | 23.23 | -0.123033 | +23.35 |
| sg13g2_dllrq_1 | GATE_N-RESET_B | recovery_rising | rise_constraint | 5 3 | 4.76 | -0.104692 | +4.86 |
| sg13g2_dllrq_1 | GATE_N-RESET_B | removal_rising | rise_constraint | 4 1 | -0.16 | -0.159935 | -0.00 |
| sg13g2_sdfbbp_1 | CLK-SCE | setup_rising | fall_constraint | 3 6 | 107.04 | -0.651341 | +107.69 |
| sg13g2_slgcp_1 | CLK-GATE | hold_rising | rise_constraint | 1 5 | -39.56 | 0.397634 | -39.96 |
| sg13g2_slgcp_1 | CLK-SCE | hold_rising | fall_constraint | 1 4 | -23.12 | -0.142995 | -22.98 |

## Against signoff's ngspice runs

Each arcs item gives the library's value at one point and the range of values that signoff's ngspice runs found there, a single value when the range is a point. The error of the table is taken against the smallest and against the largest value of the range, in rows of their own. An item whose name ends in `between` lies between grid points.

| table | ngspice value | items | median % | median of magnitude % | 90th percentile of magnitude % | least % | greatest % | worst magnitude % | worst item |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise | smallest | 30 | +0.20 | 0.72 | 3.39 | -1.41 | +8.97 | 8.97 | sg13g2_dfrbp_2/tt/delay/RESET_B-Q_N/rise |
| cell_rise | largest | 30 | -0.06 | 0.52 | 2.73 | -1.41 | +3.39 | 3.39 | sg13g2_dfrbp_2/tt/delay/CLK-Q/rise |
| cell_fall | smallest | 32 | +0.09 | 0.87 | 4.35 | -2.16 | +12.01 | 12.01 | sg13g2_dfrbp_2/tt/delay/RESET_B-Q/fall/between |
| cell_fall | largest | 32 | -0.01 | 0.64 | 2.35 | -2.26 | +4.62 | 4.62 | sg13g2_dfrbp_2/tt/delay/RESET_B-Q/fall |
| rise_transition | smallest | 30 | +0.04 | 0.23 | 6.03 | -0.89 | +19.61 | 19.61 | sg13g2_dfrbp_2/tt/slew/RESET_B-Q_N/rise/between |
| rise_transition | largest | 30 | -0.02 | 0.23 | 0.57 | -0.89 | +0.86 | 0.89 | sg13g2_dfrbp_2/tt/slew/CLK-Q_N/rise/between |
| fall_transition | smallest | 32 | -0.19 | 0.30 | 4.34 | -2.65 | +10.93 | 10.93 | sg13g2_dllrq_1/tt/slew/RESET_B-Q/fall |
| fall_transition | largest | 32 | -0.30 | 0.34 | 1.27 | -2.65 | +1.06 | 2.65 | sg13g2_dfrbp_1/tt/slew/CLK-Q_N/fall/between |

Arcs items that carry no table and ngspice figures are not in this report: 23 capacitance, 16 pulse, 22 setup, 5 recovery, 6 removal, 22 hold.

## Histograms

Each picture counts the errors of one kind in bins of equal width in %. Where a kind has arcs items, their panel lies below the panel of the kit's tables.

![cell_rise](reference/cell_rise.png)

![cell_fall](reference/cell_fall.png)

![rise_transition](reference/rise_transition.png)

![fall_transition](reference/fall_transition.png)

![hold_rising.fall_constraint](reference/hold_rising.fall_constraint.png)

![hold_rising.rise_constraint](reference/hold_rising.rise_constraint.png)

![min_pulse_width.fall_constraint](reference/min_pulse_width.fall_constraint.png)

![min_pulse_width.rise_constraint](reference/min_pulse_width.rise_constraint.png)

![recovery_rising.rise_constraint](reference/recovery_rising.rise_constraint.png)

![removal_rising.rise_constraint](reference/removal_rising.rise_constraint.png)

![setup_rising.fall_constraint](reference/setup_rising.fall_constraint.png)

![setup_rising.rise_constraint](reference/setup_rising.rise_constraint.png)
