# Searches from the nominal answer

Made by `bin/epcorner search-check --scope ci` at commit 4955748.

Each point is searched twice at zero shift in one session: from a coarse scan that starts at the plan's guess, and from the nominal answer with the variant margin. They must agree within the search resolution, 0.1 ps.

| table | coarse scan (ns) | transients | from the nominal answer (ns) | transients | difference (ps) | result |
|---|---|---|---|---|---|---|
| D\|CLK\|setup_rising\|rise_constraint | 0.1670020 | 12 | 0.1669960 | 4 | -0.0060 | pass |
| D\|CLK\|hold_rising\|rise_constraint | -0.1298980 | 13 | -0.1298950 | 4 | 0.0030 | pass |

2 points, 0 failed.
