# Error against the kit's typical tables

Made by `bin/epcorner reference --scope full` at commit ef88071 with uncommitted changes.

This report reads the signoff out folder `build/signoff/epcorner_full`. Its `models/reference.tt.csv` holds each entry of the library's tables at corner tt beside the kit's typical table at the same index, and the arcs items of its `report.json` hold the points of the delay and slew tables that signoff simulated again in ngspice. The report shows how the errors spread. Signoff judges the median, and its own line is quoted below unchanged.

Signoff's report names the libraries `build/liberty/full/tt.lib` (sha256 4e950ab1e65a), `liberty/full/tt.lib` (sha256 4e950ab1e65a).

The error of an entry is (own - kit) / |kit| in %, so a positive error means the library's value is the larger. Delay and slew tables are grouped by table whatever their timing type, and split by timing type in further rows. Constraint tables are grouped by timing type and table. An entry whose kit value lies within 1 ps of zero has no useful relative error, so it is listed apart with its difference in ps. Medians and percentiles interpolate between the sorted errors. The worst error is the largest in magnitude, and a tie goes to the entry met first in the csv.

## Signoff's reference check

Quoted from `checks.reference` of `report.json`:

> tt/plain (pass): 2.804 % (at most 25), the median of 1512 entries; sg13g2_dfrbp_2 is furthest, at 3.31%
>
> Note: corner tt: constraints, whose definitions vary, are 7% from the kit's at the median and are not judged here

## Against the kit's tables

| table | timing type | entries | median % | median of magnitude % | 90th percentile of magnitude % | least % | greatest % | worst magnitude % | worst entry | histogram |
|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | all | 378 | -3.03 | 3.06 | 7.67 | -21.96 | +4.41 | 21.96 | sg13g2_dfrbp_2 RESET_B-Q_N preset cell_rise [6 0] | [cell_rise.png](reference/cell_rise.png) |
| cell_rise | preset | 126 | -3.83 | 3.97 | 14.10 | -21.96 | +4.41 | 21.96 | sg13g2_dfrbp_2 RESET_B-Q_N preset cell_rise [6 0] |  |
| cell_rise | rising_edge | 252 | -2.78 | 2.78 | 6.25 | -10.83 | +0.11 | 10.83 | sg13g2_dfrbp_2 CLK-Q_N rising_edge cell_rise [1 0] |  |
| cell_fall | all | 378 | -3.29 | 3.35 | 7.57 | -18.62 | +4.54 | 18.62 | sg13g2_dfrbp_2 RESET_B-Q clear cell_fall [6 0] | [cell_fall.png](reference/cell_fall.png) |
| cell_fall | clear | 126 | -3.29 | 3.63 | 12.60 | -18.62 | +4.54 | 18.62 | sg13g2_dfrbp_2 RESET_B-Q clear cell_fall [6 0] |  |
| cell_fall | rising_edge | 252 | -3.24 | 3.24 | 6.28 | -10.78 | +0.67 | 10.78 | sg13g2_dfrbp_2 CLK-Q rising_edge cell_fall [1 0] |  |
| rise_transition | all | 378 | -0.73 | 1.89 | 20.98 | -11.80 | +37.26 | 37.26 | sg13g2_dfrbp_2 RESET_B-Q_N preset rise_transition [0 1] | [rise_transition.png](reference/rise_transition.png) |
| rise_transition | preset | 126 | +7.14 | 7.14 | 34.28 | -0.64 | +37.26 | 37.26 | sg13g2_dfrbp_2 RESET_B-Q_N preset rise_transition [0 1] |  |
| rise_transition | rising_edge | 252 | -1.57 | 1.64 | 9.76 | -11.80 | +1.97 | 11.80 | sg13g2_dfrbp_2 CLK-Q rising_edge rise_transition [6 2] |  |
| fall_transition | all | 378 | -1.93 | 2.29 | 7.94 | -11.63 | +14.94 | 14.94 | sg13g2_dfrbp_1 RESET_B-Q clear fall_transition [0 0] | [fall_transition.png](reference/fall_transition.png) |
| fall_transition | clear | 126 | -0.91 | 1.88 | 5.96 | -3.08 | +14.94 | 14.94 | sg13g2_dfrbp_1 RESET_B-Q clear fall_transition [0 0] |  |
| fall_transition | rising_edge | 252 | -2.40 | 2.90 | 8.04 | -11.63 | +8.84 | 11.63 | sg13g2_dfrbp_2 CLK-Q rising_edge fall_transition [6 0] |  |
| fall_constraint | hold_rising | 96 | +12.28 | 14.25 | 38.05 | -24.90 | +219.57 | 219.57 | sg13g2_dfrbp_1 CLK-D hold_rising fall_constraint [1 3] | [hold_rising.fall_constraint.png](reference/hold_rising.fall_constraint.png) |
| rise_constraint | hold_rising | 98 | +7.67 | 13.29 | 53.54 | -95.97 | +161.99 | 161.99 | sg13g2_dfrbp_2 CLK-D hold_rising rise_constraint [0 4] | [hold_rising.rise_constraint.png](reference/hold_rising.rise_constraint.png) |
| fall_constraint | min_pulse_width | 28 | -49.72 | 49.72 | 82.95 | -89.30 | +2.24 | 89.30 | sg13g2_dfrbp_1 CLK-CLK min_pulse_width fall_constraint [6] | [min_pulse_width.fall_constraint.png](reference/min_pulse_width.fall_constraint.png) |
| rise_constraint | min_pulse_width | 14 | -58.10 | 58.10 | 82.64 | -85.19 | +3.72 | 85.19 | sg13g2_dfrbp_1 CLK-CLK min_pulse_width rise_constraint [6] | [min_pulse_width.rise_constraint.png](reference/min_pulse_width.rise_constraint.png) |
| rise_constraint | recovery_rising | 98 | +3.58 | 4.96 | 18.52 | -11.68 | +97.22 | 97.22 | sg13g2_dfrbp_2 CLK-RESET_B recovery_rising rise_constraint [1 6] | [recovery_rising.rise_constraint.png](reference/recovery_rising.rise_constraint.png) |
| rise_constraint | removal_rising | 98 | -1.14 | 4.22 | 25.85 | -152.17 | +17.74 | 152.17 | sg13g2_dfrbp_1 CLK-RESET_B removal_rising rise_constraint [2 6] | [removal_rising.rise_constraint.png](reference/removal_rising.rise_constraint.png) |
| fall_constraint | setup_rising | 98 | +1.08 | 3.88 | 31.34 | -32.90 | +62.27 | 62.27 | sg13g2_dfrbp_2 CLK-D setup_rising fall_constraint [3 5] | [setup_rising.fall_constraint.png](reference/setup_rising.fall_constraint.png) |
| rise_constraint | setup_rising | 98 | +4.08 | 5.09 | 29.01 | -12.78 | +251.57 | 251.57 | sg13g2_dfrbp_2 CLK-D setup_rising rise_constraint [2 6] | [setup_rising.rise_constraint.png](reference/setup_rising.rise_constraint.png) |

2 entries have a kit value within 1 ps of zero and are left out of the figures above.

| cell | arc | timing type | table | index | own (ps) | kit (ps) | own - kit (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK-D | hold_rising | fall_constraint | 0 2 | 24.51 | -0.123033 | +24.63 |
| sg13g2_dfrbp_2 | CLK-D | hold_rising | fall_constraint | 0 2 | 23.24 | -0.123033 | +23.36 |

## Against signoff's ngspice runs

Each arcs item gives the library's value at one point and the range of values that signoff's ngspice runs found there, a single value when the range is a point. The error of the table is taken against the smallest and against the largest value of the range, in rows of their own. An item whose name ends in `between` lies between grid points.

| table | ngspice value | items | median % | median of magnitude % | 90th percentile of magnitude % | least % | greatest % | worst magnitude % | worst item |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise | smallest | 12 | +0.54 | 1.23 | 3.38 | -1.41 | +8.97 | 8.97 | sg13g2_dfrbp_2/tt/delay/RESET_B-Q_N/rise |
| cell_rise | largest | 12 | -0.04 | 1.46 | 3.29 | -3.15 | +3.39 | 3.39 | sg13g2_dfrbp_2/tt/delay/CLK-Q/rise |
| cell_fall | smallest | 12 | +0.80 | 1.10 | 11.20 | -1.67 | +12.01 | 12.01 | sg13g2_dfrbp_2/tt/delay/RESET_B-Q/fall/between |
| cell_fall | largest | 12 | +0.01 | 0.80 | 4.16 | -1.67 | +4.62 | 4.62 | sg13g2_dfrbp_2/tt/delay/RESET_B-Q/fall |
| rise_transition | smallest | 12 | +0.23 | 0.36 | 15.18 | -0.89 | +19.61 | 19.61 | sg13g2_dfrbp_2/tt/slew/RESET_B-Q_N/rise/between |
| rise_transition | largest | 12 | -0.00 | 0.23 | 0.65 | -0.89 | +0.54 | 0.89 | sg13g2_dfrbp_2/tt/slew/CLK-Q_N/rise/between |
| fall_transition | smallest | 12 | +0.33 | 0.45 | 2.55 | -2.65 | +4.51 | 4.51 | sg13g2_dfrbp_2/tt/slew/RESET_B-Q/fall/between |
| fall_transition | largest | 12 | -0.03 | 0.40 | 1.76 | -2.65 | +0.55 | 2.65 | sg13g2_dfrbp_1/tt/slew/CLK-Q_N/fall/between |

Arcs items that carry no table and ngspice figures are not in this report: 6 capacitance, 6 pulse, 4 setup, 2 recovery, 2 removal, 4 hold.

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
