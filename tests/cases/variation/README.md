# Variation cases

| file | contents |
|---|---|
| `hand.tcl` | components of the hand calculation of one transistor's sigma (3.0, 2.0 and 1.2 mV um) |
| `mismatch_params.lib`, `mismatch_model.lib` | text shaped as the kit's mismatch files, with made-up values, for the reader of the kit's totals |
| `variant_good.csv` | a variant of sg13g2_dfrbp_1 with two transistors shifted |

The garbled spec cases are made in the tests from `spec/variation.tcl` itself, so they follow the spec.
