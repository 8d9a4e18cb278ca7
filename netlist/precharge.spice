* bit line precharge and equaliser of one column, low active. Each line stays precharged through the
* access while the column that faces it is selected (HL for BL, HR for BLB), so that a half-selected
* cell there cannot pull the facing line down and couple into the line that the detector senses.
.subckt precharge BL BLB PCH_B HL HR VDD VSS

* precharge level, the inverse of PCH_B
XIP PCH PCH_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIN PCH PCH_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BL gate, NOR of PCH and HL
XLP1 GL1 PCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XLP2 GL HL GL1 VDD sg13_lv_pmos w=0.3u l=0.13u
XLN1 GL PCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLN2 GL HL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BLB gate, NOR of PCH and HR
XRP1 GR1 PCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRP2 GR HR GR1 VDD sg13_lv_pmos w=0.3u l=0.13u
XRN1 GR PCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRN2 GR HR VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* precharge and equaliser; the equaliser opens with PCH_B alone, so a held line is never tied to its pair
XPL BL GL VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR BLB GR VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XEQ BL PCH_B BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends precharge
