# Written libraries

Each folder holds one scope's libraries with the sign-off of the run that made them. `bin/epcorner run` writes every file of a folder in one go: `tt.lib`, `stat3_slow.lib` and `stat3_fast.lib`, then `signoff.txt` (the whole output of `signoff run`) and `report.json` (its report). Signoff judges `tt.lib`. The statistical corners have no `lib` in the sign-off configurations, and the corner check and the timed paths at each corner stand in for them (`doc/method.md`).

| folder | made by | at commit | sign-off |
|---|---|---|---|
| `ci/` | `bin/epcorner run --scope ci` of `tests/run` in a clean-clone CI run at 4955748 (nominal tables; the sensitivities, both corners and 50 Monte Carlo samples of the ci set, with its sigma tables), published by `bin/epcorner run --scope ci --publish 1 --from write` from the same plan, result and sample files | 4955748 | `signoff run signoff/epcorner.toml`, SIGNOFF OPEN |
| `full/` | the libraries of b0ae1d6 below, with the 40 tables of the rebuild: `bin/epcorner run --scope full --publish 0` at e8d4a25 (every nominal table, run with a copy of the spec whose statistical samples were empty), `bin/epcorner sensitivities --scope full` and `bin/epcorner run --scope full --from corners --publish 0` at 049fdee, `bin/epcorner corners --scope full --from write` at 81da2f8 for the corner check, each with a copy of the spec whose statistical set of the full scope holds the 40 tables, and `bin/epcorner assemble --scope full --publish 1` at 81da2f8. In `stat3_slow.lib` and `stat3_fast.lib` only the 40 rebuilt tables have a vector for each point; the other 94 take one vector a table from the slopes at its reference point (main job at 0fc68a6), and away from that point they can understate the n-sigma shift | 81da2f8 | `signoff run signoff/epcorner_full.toml`, SIGNOFF OPEN |

The first line of `signoff.txt` names the command and commit itself. The main job at 8c36017 simulated every cell, measured the sensitivities of every arc of every cell, and found one constraint table that misses at unseen slews (the recovery of SET_B on sg13g2_sdfbbp_1). It wrote the library again from the same plan and result files with that table left out, checked the clock pin capacitance, timed the scan register and signed the library off. Its sign-off ended SIGNOFF FAIL on seven pin capacitances, because `signoff/pending` did not list them yet. With their `tool:` rows added, `signoff run signoff/epcorner_full.toml` was run again on the same library, and `full/signoff.txt` and `full/report.json` hold that run, which ends SIGNOFF OPEN. The ci library was written again from the plan and result files of a `tests/run` build at 8c36017 and signed off at 7e69086. Both libraries were built through the threshold-shift layer with every shift at zero, with the capacitance taken as the charge to the 50 % crossing in every side state. CI rebuilds the ci library and signoff's `[[rebuilt]]` item compares it with `ci/tt.lib`.

The ci libraries come from one build: `tests/run`'s own command `bin/epcorner run --scope ci`, in a clean-clone CI run at 4955748, simulated the nominal tables of sg13g2_dfrbp_1 and sg13g2_slgcp_1, and the sensitivities on the slope grid, both corners and 50 Monte Carlo samples of the ci set of sg13g2_dfrbp_1 (CLK to Q of Q and the rising and falling setup of D), and wrote `tt.lib` with the sigma tables of those samples. The libraries were then written again from the same plan, result and sample files, published and signed off at the same commit. `tt.lib` carries `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` on CLK to Q of Q and `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` on the setup of D (`reports/lvf.md`). `stat3_slow.lib` and `stat3_fast.lib` hold all six tables of the ci set, each with a vector for each table point, and leave out the other 15 tables of sg13g2_dfrbp_1, which are not in the ci set and stand on `signoff/pending` as not built in CI; they hold no sg13g2_slgcp_1.

The full libraries were assembled at 81da2f8 after every delay and slew table came to keep its greatest side state at every point. The nominal stage of all six cells ran again at e8d4a25, and every table kept the printed values of b0ae1d6 but 36 tables with more than one legal side state: the clear and preset arcs, CLK to Q of both scan flip-flops and CLK to GCLK. Those 36, with the four CLK to Q tables of Q of sg13g2_dfrbp_1, whose vectors the timed registers at the corners need, went through the sensitivities on the slope grid, both corners with a vector for each point and 50 Monte Carlo samples at 049fdee. `bin/epcorner assemble` wrote `tt.lib` with every nominal table of the new build and the sigma tables of the 40 from their new samples, and both corners with the 40 tables' new corner tables, keeping the committed sigma and corner tables of the other 94 (`../reports/full/rebuilt/assembly.md`). It then published and signed off the libraries at the same commit, and the side check, the scan register at tt and both registers at each corner ran again on them at 81da2f8. The constraint check and the capacitance check were not run again, because no constraint table and no pin capacitance changed. The rest of this paragraph names the runs behind the 94 tables that were kept.

The full libraries of b0ae1d6 came from one build in stages. The main job's nominal, sensitivity and corner stages ran at 0fc68a6 (nominal 6,309 s, corners 11,057 s on 8 cores, with other runs sharing the machine), and the corner check ran in the same run. The Monte Carlo samples ran in three parts on the files of that build, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dllrq_1 and sg13g2_slgcp_1 at cd16355 and sg13g2_sdfrbpq_1 and sg13g2_sdfbbp_1 at 4c404bb, and their statistics and sigma tables were taken at 50ddec6 from the sensitivities of the six cells put together into one file. The libraries were then checked, timed at every corner, checked for LVF, published and signed off at b0ae1d6 from the same plan, result and sample files. The recovery of SET_B on sg13g2_sdfbbp_1 stays out of `tt.lib`, as at 8c36017. After the assembly, `tt.lib` carries the sigma tables of 127 of its 134 tables; the other 7 stand on `signoff/pending` as `@lvf` or `@montecarlo` rows with their errors (`../reports/full/lvf.md`, `../reports/full/rebuilt/lvf.md`). `stat3_slow.lib` leaves out 27 tables and `stat3_fast.lib` 52, among them every table of sg13g2_dllrq_1, each listed on `signoff/pending` with its error.
