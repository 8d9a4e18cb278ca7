* two tops that do not flatten: one calls a cell the file does not define, one calls a cell short of a port
.subckt inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends inverter

.subckt calls_unknown A Y VDD VSS
XI A Y VDD VSS buffer
.ends calls_unknown

.subckt calls_short A Y VDD VSS
XI A Y VDD inverter
.ends calls_short

.subckt short_device A Y VDD VSS
XN Y A VSS sg13_lv_nmos w=0.3u l=0.13u
.ends short_device
