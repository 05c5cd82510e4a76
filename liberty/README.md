# Written libraries

Each folder holds one scope's library with the sign-off of the run that made it. `bin/epcorner run` writes all three files of a folder in one go: `tt.lib`, then `signoff.txt` (the whole output of `signoff run`) and `report.json` (its report).

| folder | made by | at commit | sign-off |
|---|---|---|---|
| `ci/` | `bin/epcorner run --scope ci --publish 1` | 442ebff | `signoff run signoff/epcorner.toml`, SIGNOFF OPEN |
| `full/` | `bin/epcorner run` | a5288bd | `signoff run signoff/epcorner_full.toml`, SIGNOFF OPEN |

The first line of `signoff.txt` names the command and commit itself. Both libraries were built through the threshold-shift layer with every shift at zero. CI rebuilds the ci library and signoff's `[[rebuilt]]` item compares it with `ci/tt.lib`.
