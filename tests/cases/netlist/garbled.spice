* the bitcell with its second device line cut short after w=
.subckt bitcell BL BLB WL VDD VSS
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPDL Q QB VSS VSS sg13_lv_nmos w=
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.25u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.25u
.ends bitcell
