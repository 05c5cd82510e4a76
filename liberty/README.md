# Written libraries

Each folder holds one scope's library with the sign-off of the run that made it. `bin/epcorner run` writes all three files of a folder in one go: `tt.lib`, then `signoff.txt` (the whole output of `signoff run`) and `report.json` (its report).

| folder | made by | at commit | sign-off |
|---|---|---|---|
| `ci/` | `bin/epcorner run --scope ci --publish 1` | 610eb9c | `signoff run signoff/epcorner.toml`, SIGNOFF OPEN |
| `full/` | `bin/epcorner run` at 442ebff, then `bin/epcorner run --scope full --from write` | 5566634 | `signoff run signoff/epcorner_full.toml`, SIGNOFF OPEN |

The first line of `signoff.txt` names the command and commit itself. The full library was simulated by the main job at 442ebff. Its constraint check then found three tables that miss at unseen slews, and `--from write` wrote the library again from the same plan and result files at 5566634 with those tables left out, then timed the scan register and signed it off. Both libraries were built through the threshold-shift layer with every shift at zero. The ci library was built with the search that starts from its prediction and shares each table's rule-S references; the full library still comes from the earlier search, which measured a reference in every search and started each from the previous point's answer alone. CI rebuilds the ci library and signoff's `[[rebuilt]]` item compares it with `ci/tt.lib`.
