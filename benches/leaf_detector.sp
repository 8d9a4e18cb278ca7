voltage boosted fail detector of the slice, failing and good writes on each side
.param vdd=0.9
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../netlist/detector.spice

* the floating bit line on XL (D = 1) and on XR (D = 0)
xfaill FAILL VDD ODEN SEL FAILL_N VDD 0 detector
xgoodl GOODL VDD ODEN SEL GOODL_N VDD 0 detector
xfailr VDD FAILR ODEN SEL FAILR_N VDD 0 detector
xgoodr VDD GOODR ODEN SEL GOODR_N VDD 0 detector

VVDD VDD 0 {vdd}

* The write cycle of nemprim.sizing.timing with the word line at 1 ns: ODEN with the precharge release
* at 0.5 ns, SEL high from 1.4 to 5.6 ns, ODEN down at 6.1 ns and precharge again at 6.2 ns. The
* detector's own window closes inside SEL's pulse.
VODEN ODEN 0 pwl(0 0 0.5n 0 0.55n {vdd} 6.1n {vdd} 6.15n 0)
VSEL SEL 0 pwl(0 0 1.4n 0 1.45n {vdd} 5.6n {vdd} 5.65n 0)

* The sources stand for the floating bit line as the read mux passes it. A cell that did not flip
* discharges it at 0.6 V/ns, a good write leaves it 120 mV low. Being ideal, they take none of
* the charge that the VDDH boost couples into XL and XR.
VFAILL FAILL 0 pwl(0 {vdd} 1n {vdd} 2.5n 0 6.2n 0 6.4n {vdd})
VFAILR FAILR 0 pwl(0 {vdd} 1n {vdd} 2.5n 0 6.2n 0 6.4n {vdd})
VGOODL GOODL 0 pwl(0 {vdd} 1n {vdd} 1.33n {vdd-0.12} 6.2n {vdd-0.12} 6.4n {vdd})
VGOODR GOODR 0 pwl(0 {vdd} 1n {vdd} 1.33n {vdd-0.12} 6.2n {vdd-0.12} 6.4n {vdd})

* CC1 of four units, about 8.5 fF, and the generator's delay input, a round estimate
CFAILL FAILL_N 0 10f
CGOODL GOODL_N 0 10f
CFAILR FAILR_N 0 10f
CGOODR GOODR_N 0 10f

.control
tran 1p 40n 0 5p
let supply = v(vdd)[0]
let half = supply / 2
let last = length(time) - 1
meas tran sel_s when v(sel)=0.45 rise=1
meas tran oden_s when v(oden)=0.45 fall=1
meas tran window_open when v(xgoodl.win)=0.45 rise=1
meas tran window_close when v(xgoodl.win)=0.45 fall=1
let window_ns = (window_close - window_open) * 1e9

* first fall of NEGEN_B, a NEGEN_B that never falls gives the time to the end of the run
let fell = v(faill_n) lt half
let fail_l_fire_ns = (vecmin(time + (1 - fell) * time[last]) - sel_s) * 1e9
let fell = v(failr_n) lt half
let fail_r_fire_ns = (vecmin(time + (1 - fell) * time[last]) - sel_s) * 1e9
let good_l_negen_min_v = vecmin(v(goodl_n))
let good_r_negen_min_v = vecmin(v(goodr_n))

* VDDH of all four cases
let peaks = vector(4)
let lows = vector(4)
let peaks[0] = vecmax(v(xfaill.vddh))
let peaks[1] = vecmax(v(xgoodl.vddh))
let peaks[2] = vecmax(v(xfailr.vddh))
let peaks[3] = vecmax(v(xgoodr.vddh))
let lows[0] = vecmin(v(xfaill.vddh))
let lows[1] = vecmin(v(xgoodl.vddh))
let lows[2] = vecmin(v(xfailr.vddh))
let lows[3] = vecmin(v(xgoodr.vddh))
let vddh_peak_v = vecmax(peaks)
let vddh_min_v = vecmin(lows)

* reset after ODEN falls, NEGEN_B high and every VDDH back within 50 mV of vdd
let away = (abs(v(xfaill.vddh) - supply) gt 0.05) or (abs(v(xgoodl.vddh) - supply) gt 0.05)
let away = away or (abs(v(xfailr.vddh) - supply) gt 0.05) or (abs(v(xgoodr.vddh) - supply) gt 0.05)
let vddh_return_ns = (vecmax(time * away) - oden_s) * 1e9
meas tran fail_l_reset find v(faill_n) at=7.0n
meas tran fail_r_reset find v(failr_n) at=7.0n
let fail_l_reset_v = fail_l_reset
let fail_r_reset_v = fail_r_reset

* The window closes before SEL falls. NEGEN_B falls inside the window and stays within 50 mV of vdd
* on a good write. VDDH stays under the kit's 1.5 V, never sits 0.4 V under the sources of MH and
* MP2 at vdd, and is back within the 1 ns of precharge.
let pass_window_ns = window_ns gt 0 and window_ns lt 4.2
let pass_fail_l_fire_ns = fail_l_fire_ns ge 0 and fail_l_fire_ns le window_ns
let pass_fail_r_fire_ns = fail_r_fire_ns ge 0 and fail_r_fire_ns le window_ns
let pass_good_l_negen_min_v = good_l_negen_min_v ge (supply - 0.05)
let pass_good_r_negen_min_v = good_r_negen_min_v ge (supply - 0.05)
let pass_vddh_peak_v = vddh_peak_v gt supply and vddh_peak_v le 1.5
let pass_vddh_min_v = vddh_min_v ge (supply - 0.4)
let pass_vddh_return_ns = vddh_return_ns le 1.0
let pass_fail_l_reset_v = fail_l_reset_v ge (supply - 0.05)
let pass_fail_r_reset_v = fail_r_reset_v ge (supply - 0.05)

echo "window_ns = $&window_ns"
echo "fail_l_fire_ns = $&fail_l_fire_ns"
echo "fail_r_fire_ns = $&fail_r_fire_ns"
echo "good_l_negen_min_v = $&good_l_negen_min_v"
echo "good_r_negen_min_v = $&good_r_negen_min_v"
echo "vddh_peak_v = $&vddh_peak_v"
echo "vddh_min_v = $&vddh_min_v"
echo "vddh_return_ns = $&vddh_return_ns"
echo "fail_l_reset_v = $&fail_l_reset_v"
echo "fail_r_reset_v = $&fail_r_reset_v"
echo "pass_window_ns = $&pass_window_ns"
echo "pass_fail_l_fire_ns = $&pass_fail_l_fire_ns"
echo "pass_fail_r_fire_ns = $&pass_fail_r_fire_ns"
echo "pass_good_l_negen_min_v = $&pass_good_l_negen_min_v"
echo "pass_good_r_negen_min_v = $&pass_good_r_negen_min_v"
echo "pass_vddh_peak_v = $&pass_vddh_peak_v"
echo "pass_vddh_min_v = $&pass_vddh_min_v"
echo "pass_vddh_return_ns = $&pass_vddh_return_ns"
echo "pass_fail_l_reset_v = $&pass_fail_l_reset_v"
echo "pass_fail_r_reset_v = $&pass_fail_r_reset_v"
.endc

.end
