* Mismatch parameters shaped as the kit's, values made up
.param sg13g2_lv_nmos_delvto_mm  = 0.0051
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0017
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
