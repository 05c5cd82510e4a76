# A corner delay against a hand-written deck

Made by `bin/epcorner corner-hand --scope ci` at commit 4955748.

The hand-written deck templates/hand_delay.sp runs one CLK to Q rising edge of sg13g2_dfrbp_1 at its reference point (0.3294 ns, 0.039 pF) on the netlist that bin/epcorner deck writes for the variant file build/reports/ci/stat3_slow/variants/sg13g2_dfrbp_1/Q.CLK.rising_edge.cell_rise.csv. The corner value is the stat3_slow run's table Q|CLK|rising_edge|cell_rise at that point, printed as the library prints it, which is written in the library. The two must agree within 0.1 ps.

| corner (ns) | hand deck (ns) | difference (ps) | bound (ps) | result |
|---|---|---|---|---|
| 0.42505 | 0.425008 | +0.042 | 0.1 | pass |
