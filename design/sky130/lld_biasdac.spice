* lld_biasdac for sky130, written by nemta; do not edit
.subckt lld_biasdac IREF B4 B3 B2 B1 B0 OUT VDDA VSS
XMNREF IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4
XMNMIR VPD IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4
XMPREF XREF VPD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMPREFC VPD VCP XREF VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XRF0 VPD RF1 VDDA sky130_fd_pr__res_xhigh_po_0p69 L=100
XRF1 RF1 RF2 VDDA sky130_fd_pr__res_xhigh_po_0p69 L=100
XRF2 RF2 RF3 VDDA sky130_fd_pr__res_xhigh_po_0p69 L=100
XRF3 RF3 VPG VDDA sky130_fd_pr__res_xhigh_po_0p69 L=100
XCF0 VPG VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF1 VPG VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF2 VPG VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF3 VPG VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF4 VPG VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF5 VPG VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF6 VPG VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCF7 VPG VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XMPCP VCP VCP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1
XMNCPC VCP VCASN NCP VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2
XMNCP NCP IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4
XCCP0 VCP VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCP1 VCP VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCP2 VCP VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCP3 VCP VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XMPSW VSP VSP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1
XRLVL VSP VSWL VDDA sky130_fd_pr__res_xhigh_po_0p69 L=4
XMNSWC VSWL VCASN NSW VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2
XMNSW NSW IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4
XCSW0 VSWL VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSW1 VSWL VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSW2 VSWL VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSW3 VSWL VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XMPCAS VCASN VPD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMNCAS VCASN VCASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1
XMU4_1 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU3_1 U3 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_2 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU2_1 U2 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_3 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU3_2 U3 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_4 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU1_1 U1 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU3_3 U3 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_5 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU2_2 U2 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_6 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU0_1 U0 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_7 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU3_4 U3 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_8 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_9 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU3_5 U3 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_10 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUS_2_3 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_11 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU2_3 U2 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_12 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU3_6 U3 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU1_2 U1 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_13 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU3_7 U3 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_14 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU2_4 U2 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_15 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU3_8 U3 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMU4_16 U4 VPG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_0 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_3 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_4 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_5 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_6 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_7 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_8 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_0_9 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_1_0 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_1_9 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_2_0 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_2_9 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_3_0 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_3_9 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_4_0 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_4_9 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_0 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_3 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_4 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_5 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_6 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_7 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_8 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMUD_5_9 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2
XMC0_1 D0 VCP U0 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA0_1 SUM GA0 D0 D0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB0_1 VSS GB0 D0 D0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMIA0P GA0 B0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIA0N GA0 B0 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMIB0P GB0 GA0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIB0N GB0 GA0 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMC1_1 D1 VCP U1 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA1_1 SUM GA1 D1 D1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB1_1 VSS GB1 D1 D1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC1_2 D1 VCP U1 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA1_2 SUM GA1 D1 D1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB1_2 VSS GB1 D1 D1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMIA1P GA1 B1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIA1N GA1 B1 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMIB1P GB1 GA1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIB1N GB1 GA1 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMC2_1 D2 VCP U2 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA2_1 SUM GA2 D2 D2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB2_1 VSS GB2 D2 D2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC2_2 D2 VCP U2 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA2_2 SUM GA2 D2 D2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB2_2 VSS GB2 D2 D2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC2_3 D2 VCP U2 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA2_3 SUM GA2 D2 D2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB2_3 VSS GB2 D2 D2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC2_4 D2 VCP U2 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA2_4 SUM GA2 D2 D2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB2_4 VSS GB2 D2 D2 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMIA2P GA2 B2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIA2N GA2 B2 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMIB2P GB2 GA2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIB2N GB2 GA2 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMC3_1 D3 VCP U3 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA3_1 SUM GA3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB3_1 VSS GB3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC3_2 D3 VCP U3 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA3_2 SUM GA3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB3_2 VSS GB3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC3_3 D3 VCP U3 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA3_3 SUM GA3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB3_3 VSS GB3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC3_4 D3 VCP U3 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA3_4 SUM GA3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB3_4 VSS GB3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC3_5 D3 VCP U3 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA3_5 SUM GA3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB3_5 VSS GB3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC3_6 D3 VCP U3 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA3_6 SUM GA3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB3_6 VSS GB3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC3_7 D3 VCP U3 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA3_7 SUM GA3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB3_7 VSS GB3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC3_8 D3 VCP U3 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA3_8 SUM GA3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB3_8 VSS GB3 D3 D3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMIA3P GA3 B3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIA3N GA3 B3 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMIB3P GB3 GA3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIB3N GB3 GA3 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMC4_1 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_1 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_1 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_2 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_2 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_2 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_3 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_3 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_3 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_4 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_4 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_4 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_5 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_5 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_5 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_6 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_6 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_6 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_7 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_7 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_7 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_8 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_8 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_8 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_9 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_9 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_9 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_10 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_10 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_10 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_11 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_11 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_11 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_12 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_12 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_12 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_13 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_13 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_13 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_14 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_14 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_14 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_15 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_15 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_15 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMC4_16 D4 VCP U4 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMSA4_16 SUM GA4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMSB4_16 VSS GB4 D4 D4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMIA4P GA4 B4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIA4N GA4 B4 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMIB4P GB4 GA4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMIB4N GB4 GA4 VSWL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMNSUM_1 NSX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNSUMC_1 SUM VCASN NSX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNSUM_2 NSX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNSUMC_2 SUM VCASN NSX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_1 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_1 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_2 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_2 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_3 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_3 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_4 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_4 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_5 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_5 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_6 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_6 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_7 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_7 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_8 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_8 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_9 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_9 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_10 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_10 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_11 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_11 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_12 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_12 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_13 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_13 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_14 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_14 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_15 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_15 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_16 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_16 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_17 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_17 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_18 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_18 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_19 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_19 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUT_20 NOX SUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
XMNOUTC_20 OUT VCASN NOX VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=160 nf=16
.ends lld_biasdac
