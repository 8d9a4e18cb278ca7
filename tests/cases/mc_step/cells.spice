* The cells of bench mc_write
* nbl_slice
.subckt precharge BL BLB PCH_B VDD
XPL BL PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPR BLB PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XEQ BL PCH_B BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends precharge

.subckt bitcell BL BLB WL VDD VSS
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.25u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.25u
.ends bitcell

.subckt column_mux BL BLB DL DLB XL XR COL WREN FL FR VDD VSS
XWSP1 WSEL_B COL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWSP2 WSEL_B WREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWSN1 WSEL_B COL WS1 VSS sg13_lv_nmos w=0.3u l=0.13u
XWSN2 WS1 WREN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWIP WSEL WSEL_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XWIN WSEL WSEL_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLSP1 RL_B COL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XLSP2 RL_B FL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XLSN1 RL_B COL LS1 VSS sg13_lv_nmos w=0.3u l=0.13u
XLSN2 LS1 FL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLIP RL RL_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XLIN RL RL_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRSP1 RR_B COL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRSP2 RR_B FR VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRSN1 RR_B COL RS1 VSS sg13_lv_nmos w=0.3u l=0.13u
XRSN2 RS1 FR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRIP RR RR_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRIN RR RR_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWML BL WSEL DL VSS sg13_lv_nmos w=1.0u l=0.13u
XWMR BLB WSEL DLB VSS sg13_lv_nmos w=1.0u l=0.13u
XRNL BL RL XL VSS sg13_lv_nmos w=0.5u l=0.13u
XRPL BL RL_B XL VDD sg13_lv_pmos w=0.5u l=0.13u
XRNR BLB RR XR VSS sg13_lv_nmos w=0.5u l=0.13u
XRPR BLB RR_B XR VDD sg13_lv_pmos w=0.5u l=0.13u
.ends column_mux

.subckt write_driver DL DLB D WREN PCH_B FL FR NVSS VDD VSS
XDIP D_B D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XDIN D_B D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPL DL PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPR DLB PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNLD DL D_B NL VSS sg13_lv_nmos w=2.0u l=0.13u
XNLW NL WREN NVSS VSS sg13_lv_nmos w=2.0u l=0.13u
XNRD DLB D NR VSS sg13_lv_nmos w=2.0u l=0.13u
XNRW NR WREN NVSS VSS sg13_lv_nmos w=2.0u l=0.13u
XFLP1 FL WREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFLP2 FL D_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFLN1 FL WREN FL1 VSS sg13_lv_nmos w=0.3u l=0.13u
XFLN2 FL1 D_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XFRP1 FR WREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFRP2 FR D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFRN1 FR WREN FR1 VSS sg13_lv_nmos w=0.3u l=0.13u
XFRN2 FR1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends write_driver

.subckt sense_amp XL XR SAE PCH_B DOUT VDD VSS
XPXL XL PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPXR XR PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPXE XL PCH_B XR VDD sg13_lv_pmos w=0.3u l=0.13u
XTAIL T SAE VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XINL NL XL T VSS sg13_lv_nmos w=1.0u l=0.13u
XINR NR XR T VSS sg13_lv_nmos w=1.0u l=0.13u
XCNL OL OR NL VSS sg13_lv_nmos w=0.5u l=0.13u
XCNR OR OL NR VSS sg13_lv_nmos w=0.5u l=0.13u
XCPL OL OR VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCPR OR OL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XROL OL SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XROR OR SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRNL NL SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRNR NR SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDP1 DOUT OL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XDP2 DOUT DOUT_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XDN1 DOUT OL DN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XDN2 DN1 DOUT_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP1 DOUT_B OR VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XBP2 DOUT_B DOUT VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XBN1 DOUT_B OR BN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XBN2 BN1 DOUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends sense_amp

.subckt detector XL XR ODEN SEL NEGEN_B VDD VSS
XEIP ODEN_B ODEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XEIN ODEN_B ODEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE2P E2 ODEN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XE2N E2 ODEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE3P E3 E2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XE3N E3 E2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XE4P BOOST E3 VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XE4N BOOST E3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XRDP RESTORE_B ODEN_B VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u
XRDN RESTORE_B ODEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR VDDH RESTORE_B VDD VDDH sg13_lv_pmos w=1.0u l=0.13u
XMH1 H1 ODEN VDD VDDH sg13_lv_pmos w=0.15u l=1u
XMH2 H2 ODEN H1 VDDH sg13_lv_pmos w=0.15u l=1u
XMH3 VDDH ODEN H2 VDDH sg13_lv_pmos w=0.15u l=1u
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
XCSC VDDH VSS cap_cmim w=1.14u l=1.15u
XMPDL OUT XL VDDH VDDH sg13_lv_pmos w=2u l=0.13u
XMPDR OUT XR VDDH VDDH sg13_lv_pmos w=2u l=0.13u
XSIP SEL_B SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSIN SEL_B SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN0 OUT SEL_B VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP2 OUT NEGEN_B VDD VDDH sg13_lv_pmos w=0.15u l=0.5u
XO1P O1 OUT VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XO1N O1 OUT VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XO2P O2 O1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XO2N O2 O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XO3P NEGEN_B O2 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XO3N NEGEN_B O2 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
.ends detector

.subckt generator NEGEN_B NVSS VDD VSS
XCC1A NVSS DRIVE cap_cmim w=1.14u l=1.15u
XCC1B NVSS DRIVE cap_cmim w=1.14u l=1.15u
XCC1C NVSS DRIVE cap_cmim w=1.14u l=1.15u
XCC1D NVSS DRIVE cap_cmim w=1.14u l=1.15u
XCC1E NVSS DRIVE cap_cmim w=1.14u l=1.15u
XCC1F NVSS DRIVE cap_cmim w=1.14u l=1.15u
XB2P B2 NB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XB2N B2 NB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB3P B3 B2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XB3N B3 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB4P B4 B3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XB4N B4 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB5P B5 B4 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XB5N B5 B4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XB6P DRIVE B5 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XB6N DRIVE B5 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XD1P D1 NEGEN_B VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XD1N D1 NEGEN_B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XD2P D2 D1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XD2N D2 D1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XD3P D3 D2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XD3N D3 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XD4P D4 D3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XD4N D4 D3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XNIP NB NEGEN_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNIN NB NEGEN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCP1 CLAMP NB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XCP2 CLAMP D4 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XCN1 CLAMP NB C1 VSS sg13_lv_nmos w=2.0u l=0.13u
XCN2 C1 D4 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XCL NVSS CLAMP VSS VSS sg13_lv_nmos w=4.0u l=0.13u
.ends generator

.subckt nbl_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B COL0 COL1 COL2 COL3 WREN D ODEN SEL SAE DOUT VDD VSS
XPRE0 BL0 BLB0 PCH_B VDD precharge
XPRE1 BL1 BLB1 PCH_B VDD precharge
XPRE2 BL2 BLB2 PCH_B VDD precharge
XPRE3 BL3 BLB3 PCH_B VDD precharge
XCELL0_0 BL0 BLB0 WL0 VDD VSS bitcell
XCELL1_0 BL0 BLB0 WL1 VDD VSS bitcell
XCELL2_0 BL0 BLB0 WL2 VDD VSS bitcell
XCELL3_0 BL0 BLB0 WL3 VDD VSS bitcell
XCELL4_0 BL0 BLB0 WL4 VDD VSS bitcell
XCELL5_0 BL0 BLB0 WL5 VDD VSS bitcell
XCELL6_0 BL0 BLB0 WL6 VDD VSS bitcell
XCELL7_0 BL0 BLB0 WL7 VDD VSS bitcell
XCELL8_0 BL0 BLB0 WL8 VDD VSS bitcell
XCELL9_0 BL0 BLB0 WL9 VDD VSS bitcell
XCELL10_0 BL0 BLB0 WL10 VDD VSS bitcell
XCELL11_0 BL0 BLB0 WL11 VDD VSS bitcell
XCELL12_0 BL0 BLB0 WL12 VDD VSS bitcell
XCELL13_0 BL0 BLB0 WL13 VDD VSS bitcell
XCELL14_0 BL0 BLB0 WL14 VDD VSS bitcell
XCELL15_0 BL0 BLB0 WL15 VDD VSS bitcell
XCELL0_1 BL1 BLB1 WL0 VDD VSS bitcell
XCELL1_1 BL1 BLB1 WL1 VDD VSS bitcell
XCELL2_1 BL1 BLB1 WL2 VDD VSS bitcell
XCELL3_1 BL1 BLB1 WL3 VDD VSS bitcell
XCELL4_1 BL1 BLB1 WL4 VDD VSS bitcell
XCELL5_1 BL1 BLB1 WL5 VDD VSS bitcell
XCELL6_1 BL1 BLB1 WL6 VDD VSS bitcell
XCELL7_1 BL1 BLB1 WL7 VDD VSS bitcell
XCELL8_1 BL1 BLB1 WL8 VDD VSS bitcell
XCELL9_1 BL1 BLB1 WL9 VDD VSS bitcell
XCELL10_1 BL1 BLB1 WL10 VDD VSS bitcell
XCELL11_1 BL1 BLB1 WL11 VDD VSS bitcell
XCELL12_1 BL1 BLB1 WL12 VDD VSS bitcell
XCELL13_1 BL1 BLB1 WL13 VDD VSS bitcell
XCELL14_1 BL1 BLB1 WL14 VDD VSS bitcell
XCELL15_1 BL1 BLB1 WL15 VDD VSS bitcell
XCELL0_2 BL2 BLB2 WL0 VDD VSS bitcell
XCELL1_2 BL2 BLB2 WL1 VDD VSS bitcell
XCELL2_2 BL2 BLB2 WL2 VDD VSS bitcell
XCELL3_2 BL2 BLB2 WL3 VDD VSS bitcell
XCELL4_2 BL2 BLB2 WL4 VDD VSS bitcell
XCELL5_2 BL2 BLB2 WL5 VDD VSS bitcell
XCELL6_2 BL2 BLB2 WL6 VDD VSS bitcell
XCELL7_2 BL2 BLB2 WL7 VDD VSS bitcell
XCELL8_2 BL2 BLB2 WL8 VDD VSS bitcell
XCELL9_2 BL2 BLB2 WL9 VDD VSS bitcell
XCELL10_2 BL2 BLB2 WL10 VDD VSS bitcell
XCELL11_2 BL2 BLB2 WL11 VDD VSS bitcell
XCELL12_2 BL2 BLB2 WL12 VDD VSS bitcell
XCELL13_2 BL2 BLB2 WL13 VDD VSS bitcell
XCELL14_2 BL2 BLB2 WL14 VDD VSS bitcell
XCELL15_2 BL2 BLB2 WL15 VDD VSS bitcell
XCELL0_3 BL3 BLB3 WL0 VDD VSS bitcell
XCELL1_3 BL3 BLB3 WL1 VDD VSS bitcell
XCELL2_3 BL3 BLB3 WL2 VDD VSS bitcell
XCELL3_3 BL3 BLB3 WL3 VDD VSS bitcell
XCELL4_3 BL3 BLB3 WL4 VDD VSS bitcell
XCELL5_3 BL3 BLB3 WL5 VDD VSS bitcell
XCELL6_3 BL3 BLB3 WL6 VDD VSS bitcell
XCELL7_3 BL3 BLB3 WL7 VDD VSS bitcell
XCELL8_3 BL3 BLB3 WL8 VDD VSS bitcell
XCELL9_3 BL3 BLB3 WL9 VDD VSS bitcell
XCELL10_3 BL3 BLB3 WL10 VDD VSS bitcell
XCELL11_3 BL3 BLB3 WL11 VDD VSS bitcell
XCELL12_3 BL3 BLB3 WL12 VDD VSS bitcell
XCELL13_3 BL3 BLB3 WL13 VDD VSS bitcell
XCELL14_3 BL3 BLB3 WL14 VDD VSS bitcell
XCELL15_3 BL3 BLB3 WL15 VDD VSS bitcell
XMUX0 BL0 BLB0 DL DLB XL XR COL0 WREN FL FR VDD VSS column_mux
XMUX1 BL1 BLB1 DL DLB XL XR COL1 WREN FL FR VDD VSS column_mux
XMUX2 BL2 BLB2 DL DLB XL XR COL2 WREN FL FR VDD VSS column_mux
XMUX3 BL3 BLB3 DL DLB XL XR COL3 WREN FL FR VDD VSS column_mux
XDRV DL DLB D WREN PCH_B FL FR NVSS VDD VSS write_driver
XSA XL XR SAE PCH_B DOUT VDD VSS sense_amp
XDET XL XR ODEN SEL NEGEN_B VDD VSS detector
XGEN NEGEN_B NVSS VDD VSS generator
.ends nbl_slice
