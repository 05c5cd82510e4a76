* Mismatch expressions shaped as the kit's
.subckt sg13_lv_nmos d g s b w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
+ delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
.subckt sg13_lv_pmos d g s b w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
+ delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
