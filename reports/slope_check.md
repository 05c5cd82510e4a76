# Slope against a second simulation

Made by `bin/epcorner slope-check --scope ci` at commit 4955748.

The arc's measurement at its reference point is run again with its largest transistor alone shifted by 0.5 sigma, and the change from the nominal value is compared with 0.5 sigma times the slope. The bound is a share of the predicted change, from `spec/criteria.tcl`.

| cell | arc | transistor | sigma (mV) | slope (ps/mV) | nominal (ns) | predicted (ns) | simulated (ns) | error (ps) | share | bound | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | XN2 | 12.58 | 0.42108 | 0.388356 | 0.391005 | 0.390934 | -0.0711 | 0.0268 | 0.1 | pass |
