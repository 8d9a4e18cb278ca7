detector and generator together, an assist that SEL's close falls inside
.param vdd=0.9
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../netlist/detector.spice
.include ../netlist/generator.spice

* the floating line on XR, detected early in the window and late in it
xdetearly VDD EARLY ODEN SEL EARLY_N VDD 0 detector
xgenearly EARLY_N NVSS_EARLY VDD 0 generator
xdetlate VDD LATE ODEN SEL LATE_N VDD 0 detector
xgenlate LATE_N NVSS_LATE VDD 0 generator

VVDD VDD 0 {vdd}

* The write cycle of nemprim.sizing.timing: ODEN from the precharge release at 0.5 ns to the fall of
* the controls at 6.1 ns, the word line from 1 ns, SEL open from 1.4 to 3.9 ns, so that SEL closes the
* window before the detector's timer does.
VODEN ODEN 0 pwl(0 0 0.5n 0 0.55n {vdd} 6.1n {vdd} 6.15n 0)
VSEL SEL 0 pwl(0 0 1.4n 0 1.45n {vdd} 3.9n {vdd} 3.95n 0)

* A cell that did not flip discharges the floating line at 0.6 V/ns from the word line's rise. The
* late line falls as fast from 2.9 ns, so that the detector fires a few hundred ps before SEL closes.
VEARLY EARLY 0 pwl(0 {vdd} 1n {vdd} 2.5n 0 6.2n 0 6.4n {vdd})
VLATE LATE 0 pwl(0 {vdd} 2.9n {vdd} 4.4n 0 6.2n 0 6.4n {vdd})

* the driven bit line and its data line on NVSS, lumped as in the generator's bench
CEARLY NVSS_EARLY 0 25f
CLATE NVSS_LATE 0 25f

.control
tran 1p 7n 0 5p
meas tran sel_close when v(sel)=0.45 fall=1
meas tran early_fire when v(early_n)=0.45 fall=1
meas tran late_fire when v(late_n)=0.45 fall=1
meas tran early_start when v(nvss_early)=-0.01 fall=1
meas tran early_end when v(nvss_early)=-0.01 rise=1
meas tran late_start when v(nvss_late)=-0.01 fall=1
meas tran late_end when v(nvss_late)=-0.01 rise=1
meas tran late_held find v(late_n) at=6.0n

let late_before_close_ns = (sel_close - late_fire) * 1e9
let early_width_ns = (early_end - early_start) * 1e9
let late_width_ns = (late_end - late_start) * 1e9
let late_past_close_ns = (late_end - sel_close) * 1e9
let width_ratio = late_width_ns / early_width_ns
let late_held_v = late_held

* The late detection comes before SEL closes and its assist runs past the close, its width within
* 10 % of the early one's, and NEGEN_B stays low until ODEN falls. Both widths lie in the window of
* the generator's bench.
let pass_early_width_ns = early_width_ns ge 0.3 and early_width_ns le 2.0
let pass_late_width_ns = late_width_ns ge 0.3 and late_width_ns le 2.0
let pass_late_before_close_ns = late_before_close_ns gt 0 and late_before_close_ns lt 0.5
let pass_late_past_close_ns = late_past_close_ns gt 0.3
let pass_width_ratio = width_ratio ge 0.9 and width_ratio le 1.1
let pass_late_held_v = late_held_v le 0.05

echo "late_before_close_ns = $&late_before_close_ns"
echo "early_width_ns = $&early_width_ns"
echo "late_width_ns = $&late_width_ns"
echo "late_past_close_ns = $&late_past_close_ns"
echo "width_ratio = $&width_ratio"
echo "late_held_v = $&late_held_v"
echo "pass_early_width_ns = $&pass_early_width_ns"
echo "pass_late_width_ns = $&pass_late_width_ns"
echo "pass_late_before_close_ns = $&pass_late_before_close_ns"
echo "pass_late_past_close_ns = $&pass_late_past_close_ns"
echo "pass_width_ratio = $&pass_width_ratio"
echo "pass_late_held_v = $&pass_late_held_v"
.endc

.end
