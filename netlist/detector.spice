* voltage boosted fail detector of the slice. MH, MR, MPDL, MPDR, MP2 and the MR driver's PMOS sit in
* the VDDH well. OUT is held low by MN0 until SEL, then charged from VDDH through MPDL or MPDR while the
* floating bit line keeps falling. MP2 latches it, the output stage pulls NEGEN_B low, and NEGEN_B
* stays low until ODEN falls.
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
XCSA VDDH VSS cap_cmim w=1.14u l=1.15u
XCSB VDDH VSS cap_cmim w=1.14u l=1.15u

* sensing pair
XMPDL OUT XL VDDH VDDH sg13_lv_pmos w=2u l=0.13u
XMPDR OUT XR VDDH VDDH sg13_lv_pmos w=2u l=0.13u

* MN0 holds OUT low until SEL opens. HOLD is the NOR of SEL and O2, so once a detection has passed
* the first output inverter SEL's close no longer resets OUT, MP2 keeps it latched and the assist
* runs its whole width. MNR clears OUT when ODEN falls at the end of the cycle.
XHP1 HOLD1 SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHP2 HOLD O2 HOLD1 VDD sg13_lv_pmos w=0.6u l=0.13u
XHN1 HOLD SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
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
