* a cell whose left pass gate is drawn as two devices in parallel between BL and Q
.subckt cell_split_pass_gate BL BLB WL VDD VSS
XPGLA BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPGLB Q WL BL VSS sg13_lv_nmos w=0.15u l=0.13u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.25u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.25u
.ends cell_split_pass_gate
