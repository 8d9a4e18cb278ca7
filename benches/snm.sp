static noise margin of the bitcell, read and hold butterflies
* signoff drops the model line and the cell include below and sets vdd after this one.
* Stand-alone runs need the kit's .spiceinit in the working folder and PDK=ihp-sg13g2.
* The curve files land in the working folder, nemprim.measure.snm reads them.
.param vdd=0.9
.lib cornerMOSlv.lib mos_tt
.include ../netlist/bitcell.spice

xdut BL BLB WL VDD VSS bitcell

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VWL WL 0 {vdd-0.06}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}

* A source cannot be switched off in a control block, so each storage node is forced
* through a resistor that alter sets to 10 mOhm while it drives and to 1e15 Ohm otherwise.
VQ force_q 0 0
RQ xdut.q force_q 1e15
VQB force_qb 0 0
RQB xdut.qb force_qb 1e15

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply

* read, word line at vdd - 60 mV
alter rq = 0.01
dc vq 0 $supply 1m
wrdata snm_read_q.txt v(xdut.q) v(xdut.qb)
alter rq = 1e15
alter rqb = 0.01
dc vqb 0 $supply 1m
wrdata snm_read_qb.txt v(xdut.q) v(xdut.qb)
alter rqb = 1e15

* hold, word line low
alter vwl = 0
alter rq = 0.01
dc vq 0 $supply 1m
wrdata snm_hold_q.txt v(xdut.q) v(xdut.qb)
alter rq = 1e15
alter rqb = 0.01
dc vqb 0 $supply 1m
wrdata snm_hold_qb.txt v(xdut.q) v(xdut.qb)
.endc

.end
