# A Monte Carlo sample against a hand-written deck

Made by `bin/epcorner montecarlo-hand --scope ci` at commit 4955748.

The hand-written deck templates/hand_delay.sp runs one CLK to Q rising edge of sg13g2_dfrbp_1 at its reference point (0.3294 ns, 0.039 pF) on the netlist that bin/epcorner deck writes from the shift file build/reports/ci/montecarlo/sg13g2_dfrbp_1/sample_1.csv of sample 1. The sample value is that sample's Q|CLK|rising_edge|cell_rise at the point, from its own session. The two must agree within 0.1 ps.

| sample (ns) | hand deck (ns) | difference (ps) | bound (ps) | result |
|---|---|---|---|---|
| 0.392283 | 0.392268 | +0.015 | 0.1 | pass |
