# Search cases

These inputs are written by the project for the search tests (tests/search.test).

| file | what it holds |
|---|---|
| tiny_margin.tcl | a criteria setting that narrows the variant margin to 0.01 ps, so that a variant's answer lies outside its first bracket |
