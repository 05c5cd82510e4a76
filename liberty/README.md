# Written libraries

Each folder holds one scope's library with the sign-off of the run that made it. `bin/epcorner run` writes all three files of a folder in one go: `tt.lib`, then `signoff.txt` (the whole output of `signoff run`) and `report.json` (its report).

| folder | made by | at commit | sign-off |
|---|---|---|---|
| `ci/` | `bin/epcorner run --scope ci --publish 1` | 610eb9c | `signoff run signoff/epcorner.toml`, SIGNOFF OPEN |
| `full/` | `bin/epcorner run` | a65126f | `signoff run signoff/epcorner_full.toml`, SIGNOFF OPEN |

The first line of `signoff.txt` names the command and commit itself. The main job at a65126f simulated every cell, measured the sensitivities of every arc of every cell, and found three constraint tables that miss at unseen slews. It wrote the library again from the same plan and result files with those tables left out, timed the scan register and signed the library off. Both libraries were built through the threshold-shift layer with every shift at zero, with the search that starts from its prediction and shares each table's rule-S references. CI rebuilds the ci library and signoff's `[[rebuilt]]` item compares it with `ci/tt.lib`.
