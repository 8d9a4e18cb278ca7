* 2x2 tiling of the bitcell, rows share word lines, columns share bit lines
.subckt bitcell_2x2 BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS
X00 BL0 BLB0 WL0 VDD VSS bitcell
X01 BL1 BLB1 WL0 VDD VSS bitcell
X10 BL0 BLB0 WL1 VDD VSS bitcell
X11 BL1 BLB1 WL1 VDD VSS bitcell
.ends bitcell_2x2
