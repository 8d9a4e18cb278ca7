* voltage boosted fail detector of the slice. MH, MR, MC, MPDL, MPDR, MP2 and the MR driver's PMOS sit
* in the VDDH well. OUT is held low by MN0 until SEL, then charged from VDDH through MPDL or MPDR while
* the floating bit line keeps falling. MP2 latches it, the output stage pulls NEGEN_B low, and NEGEN_B
* stays low until ODEN falls. The detector closes its sense window itself, after a timer that follows
* the cell's current.
.subckt detector XL XR ODEN SEL NEGEN_B VDD VSS

* ODEN inverse, and the boost drive three stages later so that MR is off before CC0 lifts VDDH
XEIP ODEN_B ODEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XEIN ODEN_B ODEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE2P E2 ODEN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XE2N E2 ODEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE3P E3 E2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XE3N E3 E2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XE4P BOOST E3 VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XE4N BOOST E3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* restore switch MR, driven from VDDH so that its gate follows VDDH up while ODEN is high
XRDP RESTORE_B ODEN_B VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u
XRDN RESTORE_B ODEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR VDDH RESTORE_B VDD VDDH sg13_lv_pmos w=1.0u l=0.13u

* clamp MC, a diode from VDDH to VDD that sets VDDH at every corner before the divider of CC0 does
XMC VDD VDD VDDH VDDH sg13_lv_pmos w=4u l=0.13u

* hold switch MH, three in series, off while ODEN is high
XMH1 H1 ODEN VDD VDDH sg13_lv_pmos w=0.15u l=1u
XMH2 H2 ODEN H1 VDDH sg13_lv_pmos w=0.15u l=1u
XMH3 VDDH ODEN H2 VDDH sg13_lv_pmos w=0.15u l=1u

* boost capacitor CC0 from the boost drive and sense capacitor CS, top plates on VDDH
XCC0A VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0B VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0C VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0D VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0E VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0F VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0G VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0H VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0I VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0J VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0K VDDH BOOST cap_cmim w=1.14u l=1.15u
XCC0L VDDH BOOST cap_cmim w=1.14u l=1.15u
XCSA VDDH VSS cap_cmim w=1.14u l=1.15u
XCSB VDDH VSS cap_cmim w=1.14u l=1.15u

* sensing pair
XMPDL OUT XL VDDH VDDH sg13_lv_pmos w=2u l=0.13u
XMPDR OUT XR VDDH VDDH sg13_lv_pmos w=2u l=0.13u

* sense window, open from SEL's rise until the timer node T, precharged while SEL is low, has been
* drained through a stack of twelve minimum NMOS into a MOS capacitor. The stack's current follows the
* cell's over process and temperature, so the window is long where the cell is slow and short where it
* is fast and leaky, and SEL's fall bounds it at the slow corners.
XTP T SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XT1 T SEL S1 VSS sg13_lv_nmos w=0.15u l=0.13u
XT2 S1 VDD S2 VSS sg13_lv_nmos w=0.15u l=0.13u
XT3 S2 VDD S3 VSS sg13_lv_nmos w=0.15u l=0.13u
XT4 S3 VDD S4 VSS sg13_lv_nmos w=0.15u l=0.13u
XT5 S4 VDD S5 VSS sg13_lv_nmos w=0.15u l=0.13u
XT6 S5 VDD S6 VSS sg13_lv_nmos w=0.15u l=0.13u
XT7 S6 VDD S7 VSS sg13_lv_nmos w=0.15u l=0.13u
XT8 S7 VDD S8 VSS sg13_lv_nmos w=0.15u l=0.13u
XT9 S8 VDD S9 VSS sg13_lv_nmos w=0.15u l=0.13u
XT10 S9 VDD S10 VSS sg13_lv_nmos w=0.15u l=0.13u
XT11 S10 VDD S11 VSS sg13_lv_nmos w=0.15u l=0.13u
XT12 S11 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTC VSS T VSS VSS sg13_lv_nmos w=1u l=1u
XTIP TI T VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XTIN TI T VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTOP SELD_B TI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XTON SELD_B TI VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* window, SEL while T is still high
XWAP WIN_B SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWBP WIN_B SELD_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWAN WIN_B SEL WINN VSS sg13_lv_nmos w=0.3u l=0.13u
XWBN WINN SELD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWIP WIN WIN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWIN WIN WIN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* MN0 holds OUT low outside the window. HOLD is the NOR of WIN and O2, so once a detection has passed
* the first output inverter the window's close no longer resets OUT, MP2 keeps it latched and the
* assist runs its whole width. MNR clears OUT when ODEN falls at the end of the cycle.
XHP1 HOLD1 WIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHP2 HOLD O2 HOLD1 VDD sg13_lv_pmos w=0.6u l=0.13u
XHN1 HOLD WIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHN2 HOLD O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN0 OUT HOLD VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMNR OUT ODEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP2 OUT NEGEN_B VDD VDDH sg13_lv_pmos w=0.15u l=0.5u

* output stage, three inverters to NEGEN_B; the first trips low so that a small charge on OUT fires it
XO1P O1 OUT VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XO1N O1 OUT VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XO2P O2 O1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XO2N O2 O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XO3P NEGEN_B O2 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XO3N NEGEN_B O2 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
.ends detector
