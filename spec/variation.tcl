# Local threshold mismatch components

# Each line gives a Pelgrom coefficient in mV um for one device class and one source:
# random discrete dopants (rdd), line-edge roughness (ler) and oxide thickness
# variation (otv). The sources are independent, so a transistor's sigma is their
# root-sum-square divided by the square root of W times L in um squared (Technology
# Computer Aided Design: Simulation for VLSI MOSFET, section 7.9.2, equation 7.168).
#
# The kit gives only the total of each class (its delvto mismatch coefficient), and
# epcorner stops when the root-sum-square below is more than 1 % away from it. The
# split among the three sources is an assumption of this project, not a measurement:
# about 63 % of the variance to dopants, 29 % to line-edge roughness and 8 % to oxide
# thickness, with the same shares for both classes.

# NMOS, kit total 3.9 mV um
# Dopants take the largest share, as section 7.9.2.1 names them the major source of mismatch
component sg13_lv_nmos rdd 3.10
# Line-edge roughness, the second share of the assumed split
component sg13_lv_nmos ler 2.10
# Oxide thickness, the least share of the assumed split
component sg13_lv_nmos otv 1.10

# PMOS, kit total 2.2 mV um
# Dopants, the same share of the variance as for NMOS
component sg13_lv_pmos rdd 1.75
# Line-edge roughness, the same share as for NMOS
component sg13_lv_pmos ler 1.18
# Oxide thickness, the same share as for NMOS
component sg13_lv_pmos otv 0.62
