# Statistical corners

Made by `bin/epcorner run --scope ci` at commit 4955748.

Each point of each table of the slow corner has every transistor's threshold shifted by 3 of its own sigma in the direction that makes the arc larger at that point, and the fast corner the other way. The directions come from the slopes at the point: its own on the slope grid (both ends and the middle of each axis), interpolated between them elsewhere. A slope within the noise floor takes the positive direction and counts as zero in the linear prediction, the sum over transistors of the absolute slope times sigma. The implied sigma is the corner's distance from nominal over 3. At every point of the slope grid it must lie within 30 % of that point's prediction or within 0.2 ps, whichever is larger; the columns show the reference point, the middle of the table, and the count of slope-grid points that pass. The ordering margin is the least distance of either corner from nominal over every point of the table, as the library prints it, and must not fall below zero.

| cell | arc | nominal (ns) | slow (ns) | fast (ns) | slow sigma (ps) | fast sigma (ps) | linear (ps) | slow ratio | fast ratio | slope-grid points within bound | ordering margin (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 0.38836 | 0.42505 | 0.35307 | 12.230 | 11.761 | 12.145 | 1.007 | 0.968 | 9 of 9 | 17.66 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|rise_transition | 0.16494 | 0.17040 | 0.15988 | 1.821 | 1.687 | 1.782 | 1.022 | 0.947 | 9 of 9 | 0.42 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 0.34698 | 0.38382 | 0.31285 | 12.282 | 11.377 | 11.834 | 1.038 | 0.961 | 9 of 9 | 13.02 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|fall_transition | 0.12389 | 0.13451 | 0.11481 | 3.540 | 3.026 | 3.257 | 1.087 | 0.929 | 9 of 9 | 0.73 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | 0.16701 | 0.22479 | 0.11081 | 19.260 | 18.734 | 19.038 | 1.012 | 0.984 | 9 of 9 | 22.20 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | 0.14759 | 0.19284 | 0.10426 | 15.085 | 14.442 | 14.866 | 1.015 | 0.971 | 9 of 9 | 21.02 | pass |

6 tables, 0 misses.

