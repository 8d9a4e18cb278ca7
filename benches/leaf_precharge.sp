bit line precharge and equaliser of one column, and a line held while its facing column is selected
.param vdd=0.9
.lib cornerMOSlv.lib mos_tt
.temp 27
.include ../netlist/precharge.spice

xdut BL BLB PCH_B 0 0 VDD 0 precharge
xheld HBL HBLB VDD VDD 0 VDD 0 precharge

VVDD VDD 0 {vdd}
VPCH PCH_B 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)

* bit line of 16 cells, pass-gate drains and the Metal2 line, a round estimate
CBL BL 0 15f
CBLB BLB 0 15f
CHBL HBL 0 15f
CHBLB HBLB 0 15f

* In an access (PCH_B high) whose selected column faces BL: a half-selected cell pulls on the held BL
* with about its read current at tt 27 C, and BLB, released, falls under a smaller pull.
IHELD HBL 0 pwl(0 0 0.3n 0 0.35n 20u)
IFREE HBLB 0 pwl(0 0 0.3n 0 0.35n 5u)

* the column just after writing 0 on the BL side
.ic v(bl)=0 v(blb)={vdd} v(hbl)={vdd} v(hblb)={vdd}

.control
tran 1p 2.2n 0 2p
let supply = v(vdd)[0]
meas tran start_s when v(pch_b)=0.45 fall=1

* last time a line is more than 10 mV under vdd, or the two lines more than 10 mV apart
let low = (v(bl) lt supply - 0.01) or (v(blb) lt supply - 0.01)
let restore_ns = (vecmax(time * low) - start_s) * 1e9
let apart = abs(v(bl) - v(blb)) gt 0.01
let equalise_ns = (vecmax(time * apart) - start_s) * 1e9

* the held line's droop and the released line's fall at the end of the run
let held_droop_mv = (supply - v(hbl)[length(time) - 1]) * 1000
let free_fall_mv = (supply - v(hblb)[length(time) - 1]) * 1000

* Precharge gets 1 ns of the array cycle. The held line stays within 100 mV of vdd, of which about a
* fifth reaches the sensed line that faces it, and the released line is not tied to it.
let pass_restore_ns = restore_ns le 1.0
let pass_equalise_ns = equalise_ns le 1.0
let pass_held_droop_mv = held_droop_mv le 100
let pass_free_fall_mv = free_fall_mv ge 200

echo "restore_ns = $&restore_ns"
echo "equalise_ns = $&equalise_ns"
echo "held_droop_mv = $&held_droop_mv"
echo "free_fall_mv = $&free_fall_mv"
echo "pass_restore_ns = $&pass_restore_ns"
echo "pass_equalise_ns = $&pass_equalise_ns"
echo "pass_held_droop_mv = $&pass_held_droop_mv"
echo "pass_free_fall_mv = $&pass_free_fall_mv"
.endc

.end
