# Criteria that narrow the variant margin to 0.01 ps, fifty times below the spec's
# A variant's answer then lies outside its first bracket, which must be widened.
set margin_variant 1e-14
