# Threshold mismatch of every transistor

Made by `bin/epcorner variation` at commit 4955748.

Each transistor's sigma is the root-sum-square of its class's three components divided by the square root of W times L in um squared. The components come from `spec/variation.tcl`, and the kit's totals from its mismatch model.

| class | dopants (mV um) | line-edge roughness (mV um) | oxide thickness (mV um) | root-sum-square (mV um) | kit total (mV um) | difference (%) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 3.100 | 2.100 | 1.100 | 3.9026 | 3.9000 | +0.066 |
| sg13_lv_pmos | 1.750 | 1.180 | 0.620 | 2.1998 | 2.2000 | -0.007 |

## sg13g2_dfrbp_1

| transistor | class | W (um) | L (um) | sigma (mV) |
|---|---|---|---|---|
| XN11 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN10 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN12 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN13 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN14 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN0 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN1 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN4 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN5 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN6 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN7 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN8 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN2 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN9 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN3 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN16 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN15 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XP11 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP12 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP13 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP14 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP4 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP0 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP1 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP5 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP6 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP7 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP2 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP3 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP8 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP9 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP16 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP10 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP15 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |

## sg13g2_dfrbp_2

| transistor | class | W (um) | L (um) | sigma (mV) |
|---|---|---|---|---|
| XN11 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN10 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN12 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN13 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN14 | sg13_lv_nmos | 1.480 | 0.130 | 8.897 |
| XN0 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN1 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN4 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN5 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN6 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN7 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN8 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN2 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN9 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN3 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN16 | sg13_lv_nmos | 1.480 | 0.130 | 8.897 |
| XN15 | sg13_lv_nmos | 0.640 | 0.130 | 13.530 |
| XP11 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP12 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP13 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP14 | sg13_lv_pmos | 2.240 | 0.130 | 4.077 |
| XP4 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP0 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP1 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP5 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP6 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP7 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP2 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP3 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP8 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP9 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP16 | sg13_lv_pmos | 2.240 | 0.130 | 4.077 |
| XP10 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP15 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |

## sg13g2_sdfrbpq_1

| transistor | class | W (um) | L (um) | sigma (mV) |
|---|---|---|---|---|
| XN3 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN1 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN0 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN4 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN2 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN17 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN16 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN18 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN19 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN20 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN6 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN7 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN10 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN11 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN12 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN13 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN14 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN8 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN15 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN9 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN5 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XP1 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP3 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP0 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP4 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP2 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP17 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP18 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP19 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP20 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP10 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP6 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP7 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP11 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP12 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP13 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP8 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP9 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP14 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP15 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP5 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP16 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |

## sg13g2_sdfbbp_1

| transistor | class | W (um) | L (um) | sigma (mV) |
|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 0.640 | 0.130 | 7.627 |
| XP19 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP20 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP3 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP0 | sg13_lv_pmos | 0.640 | 0.130 | 7.627 |
| XP7 | sg13_lv_pmos | 0.640 | 0.130 | 7.627 |
| XP13 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP12 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP6 | sg13_lv_pmos | 0.640 | 0.130 | 7.627 |
| XP21 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP14 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP18 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP11 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP4 | sg13_lv_pmos | 0.640 | 0.130 | 7.627 |
| XP2 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP10 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP8 | sg13_lv_pmos | 0.640 | 0.130 | 7.627 |
| XP5 | sg13_lv_pmos | 0.640 | 0.130 | 7.627 |
| XP22 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP9 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP16 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP17 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP15 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP23 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XN4 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN5 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN18 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN8 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN7 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN3 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN1 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN17 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN9 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN0 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN10 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN13 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN19 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN12 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN6 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN22 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN16 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN23 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN15 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN2 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN14 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN11 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN21 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN20 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |

## sg13g2_dllrq_1

| transistor | class | W (um) | L (um) | sigma (mV) |
|---|---|---|---|---|
| XN5 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN3 | sg13_lv_nmos | 0.640 | 0.130 | 13.530 |
| XN8 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN9 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN4 | sg13_lv_nmos | 0.640 | 0.130 | 13.530 |
| XN6 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN7 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN2 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN0 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN1 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XP3 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP8 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP0 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP5 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP7 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP9 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP4 | sg13_lv_pmos | 1.000 | 0.130 | 6.101 |
| XP2 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP1 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP6 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |

## sg13g2_slgcp_1

| transistor | class | W (um) | L (um) | sigma (mV) |
|---|---|---|---|---|
| XP10 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP4 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP1 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP8 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP2 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP7 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP5 | sg13_lv_pmos | 1.120 | 0.130 | 5.765 |
| XP0 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP9 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XP6 | sg13_lv_pmos | 0.420 | 0.130 | 9.414 |
| XP3 | sg13_lv_pmos | 0.840 | 0.130 | 6.657 |
| XN5 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN9 | sg13_lv_nmos | 0.640 | 0.130 | 13.530 |
| XN2 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN4 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN7 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
| XN8 | sg13_lv_nmos | 0.640 | 0.130 | 13.530 |
| XN10 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN1 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN3 | sg13_lv_nmos | 0.550 | 0.130 | 14.595 |
| XN0 | sg13_lv_nmos | 0.740 | 0.130 | 12.582 |
| XN6 | sg13_lv_nmos | 0.420 | 0.130 | 16.701 |
