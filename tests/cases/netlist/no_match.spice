* a cell whose access devices are pmos, so no nmos pass gate sits between WL and BL
.subckt cell_pmos_access BL BLB WL VDD VSS
XPGL BL WL Q VDD sg13_lv_pmos w=0.15u l=0.13u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.25u
XPGR BLB WL QB VDD sg13_lv_pmos w=0.15u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.25u
.ends cell_pmos_access
