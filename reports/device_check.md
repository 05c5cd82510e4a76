# Shift layer on single devices

Made by `bin/epcorner device-check` at commit 4955748.

One device of each class of sg13g2_dfrbp_1 is swept in gate voltage, once as the kit line and once through the shift layer at each shift. The measured shift is the move along the gate axis, in the weakening direction, of the gate voltage at which the drain current equals the kit device's current at half the supply. It must equal the applied shift within 1.0 % of it.

| class | applied (mV) | kit gate (V) | shifted gate (V) | measured (mV) | result |
|---|---|---|---|---|---|
| sg13_lv_nmos | +20.0 | 0.600000 | 0.620000 | +20.0000 | pass |
| sg13_lv_nmos | -20.0 | 0.600000 | 0.579999 | -20.0010 | pass |
| sg13_lv_pmos | +20.0 | 0.600000 | 0.580001 | +19.9990 | pass |
| sg13_lv_pmos | -20.0 | 0.600000 | 0.620000 | -20.0000 | pass |

4 sweeps, 0 failed.
