* lld_gm for sky130, written by python3 -m nemta.size sky130; do not edit
.subckt lld_gm INP INN OUT IREF VDDA VDDO VSS
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=20 nf=2
XMT2A S1 VT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=1800 nf=180
XMT2B S2 VT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=1800 nf=180
XMT1A SA VT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=200 nf=20
XMT1B SB VT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=200 nf=20
XMRT RS VT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=90 nf=9
XMCT CT VT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=100 nf=10
XMNB PB VT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=20 nf=2
XMPB PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4
XMPLV VLV PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=4
XMPQT QT PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1
XMPQ2 VCMR PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1
XMQA QX VLV QT QT sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=2
XMQB QY RS QT QT sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=2
XMQLA QX QY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3.08 nf=1
XMQLB QY QY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3.08 nf=1
XMQ2 VCMR QX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6.16 nf=1
XMRI VDDA VCMR RS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=120 nf=12
XMA DA INP SA VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=60 nf=6
XMB DB INN SB VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=60 nf=6
XMP1A DA CA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=970 nf=97
XMP1B DB CA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=970 nf=97
XMCA CA VCMR CT VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=90 nf=9
XMCB CB CM CT VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=90 nf=9
XMPCA CA CA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=240 nf=24
XMPCB CB CB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=240 nf=24
XM1 OUT DB S1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2400 nf=240
XM2 M2D DA S2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2400 nf=240
XMC2 TOP VCO M2D VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2400 nf=240
XRE1_0 SA SB VSS sky130_fd_pr__res_high_po_0p69 L=5.254
XRE1_1 SA SB VSS sky130_fd_pr__res_high_po_0p69 L=5.254
XRDA_0 DA CM VSS sky130_fd_pr__res_high_po_0p69 L=6.236
XRDA_1 DA CM VSS sky130_fd_pr__res_high_po_0p69 L=6.236
XRDB_0 CM DB VSS sky130_fd_pr__res_high_po_0p69 L=6.236
XRDB_1 CM DB VSS sky130_fd_pr__res_high_po_0p69 L=6.236
XRE2_0 S1 S2 VSS sky130_fd_pr__res_high_po_0p69 L=1.941
XRE2_1 S1 S2 VSS sky130_fd_pr__res_high_po_0p69 L=1.941
XRE2_2 S1 S2 VSS sky130_fd_pr__res_high_po_0p69 L=1.941
XRE2_3 S1 S2 VSS sky130_fd_pr__res_high_po_0p69 L=1.941
XRE2_4 S1 S2 VSS sky130_fd_pr__res_high_po_0p69 L=1.941
XRE2_5 S1 S2 VSS sky130_fd_pr__res_high_po_0p69 L=1.941
XRE2_6 S1 S2 VSS sky130_fd_pr__res_high_po_0p69 L=1.941
XRE2_7 S1 S2 VSS sky130_fd_pr__res_high_po_0p69 L=1.941
XRDUM_0 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_1 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_2 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_3 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_4 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_5 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_6 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_7 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_8 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_9 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_10 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_11 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_12 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_13 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_14 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_15 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_16 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_17 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_18 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_19 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRDUM_20 VDDO TOP VSS sky130_fd_pr__res_high_po_0p69 L=1.345
XRLV_0 VLV VSS VSS sky130_fd_pr__res_high_po_0p69 L=29.042
XRCO_0 VDDO VCO VSS sky130_fd_pr__res_xhigh_po_0p69 L=126.8
XRQ_0 QX QZ VSS sky130_fd_pr__res_high_po_0p69 L=14.638
XCQ QZ VCMR sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCCO VCO VSS sky130_fd_pr__cap_mim_m3_1 W=70.7 L=70.7
XRT1_0 IREF RT1_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_1 RT1_1 RT1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_2 RT1_2 RT1_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_3 RT1_3 RT1_4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_4 RT1_4 RT1_5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_5 RT1_5 RT1_6 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_6 RT1_6 RT1_7 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_7 RT1_7 RT1_8 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_8 RT1_8 RT1_9 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_9 RT1_9 RT1_10 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_10 RT1_10 RT1_11 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_11 RT1_11 RT1_12 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_12 RT1_12 RT1_13 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_13 RT1_13 RT1_14 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT1_14 RT1_14 VT1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XCT1_0 VT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT1_1 VT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT1_2 VT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT1_3 VT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT1_4 VT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT1_5 VT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT1_6 VT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRT2_0 IREF RT2_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_1 RT2_1 RT2_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_2 RT2_2 RT2_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_3 RT2_3 RT2_4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_4 RT2_4 RT2_5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_5 RT2_5 RT2_6 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_6 RT2_6 RT2_7 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_7 RT2_7 RT2_8 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_8 RT2_8 RT2_9 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_9 RT2_9 RT2_10 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_10 RT2_10 RT2_11 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_11 RT2_11 RT2_12 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_12 RT2_12 RT2_13 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_13 RT2_13 RT2_14 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XRT2_14 RT2_14 VT2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=50
XCT2_0 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_1 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_2 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_3 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_4 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_5 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_6 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_7 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_8 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_9 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_10 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_11 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_12 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_13 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_14 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_15 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_16 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_17 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_18 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_19 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_20 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2_21 VT2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends lld_gm
