* the bitcell as another tool may write it: continuation lines, inline comments, mixed case and units
.SUBCKT bitcell BL BLB
+ WL VDD VSS
xpgl bl wl q vss sg13_lv_nmos w=150n l=130n  $ left pass gate
XPDL Q QB VSS VSS SG13_LV_NMOS
+ W = 0.30U L = 0.13U ; left pull-down
XPUL Q QB VDD VDD sg13_lv_pmos w=1.5e-7 l=2.5e-7 ad=55.5f as=0.10725p
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
* the right pull-down
XPDR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.25u
Cw0 BL BLB 8.817e-17
Rw0 VSS vss_tap 12.5
.Ends BITCELL
