# Components for the hand calculation of one transistor's sigma
# 3.0, 2.0 and 1.2 mV um have a root-sum-square of exactly 3.8 mV um, while their
# linear sum, 6.2 mV um, is 63 % over it.
component sg13_lv_nmos rdd 3.0
component sg13_lv_nmos ler 2.0
component sg13_lv_nmos otv 1.2
component sg13_lv_pmos rdd 3.0
component sg13_lv_pmos ler 2.0
component sg13_lv_pmos otv 1.2
