# Shift layer at zero against the kit netlist

Made by `bin/epcorner zero-check` at commit 4955748.

The same measurements of sg13g2_dfrbp_1 are run on the kit's subcircuit and on the shift layer with every source at zero. Each value may differ by at most 0.1 ps.

| measurement | value | kit (ps) | layer (ps) | difference (ps) | result |
|---|---|---|---|---|---|
| delay.Q.clock.-.3.4 | e1 delay | 388.356 | 388.356 | 0.000 | pass |
| delay.Q.clock.-.3.4 | e1 slew | 164.942 | 164.942 | 0.000 | pass |
| delay.Q.clock.-.3.4 | e2 delay | 346.978 | 346.977 | 0.001 | pass |
| delay.Q.clock.-.3.4 | e2 slew | 123.889 | 123.888 | 0.001 | pass |
| search.D.CLK.setup_rising.rise_constraint.-.3.3 | value | 167.002 | 167.002 | 0.000 | pass |

5 values, 0 failed.
