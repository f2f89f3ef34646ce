* lld_gm for sg13g2, written by python3 -m nemta.size sg13g2; do not edit
.subckt lld_gm INP INN OUT IREF VDDA VDDO VSS
XMR IREF IREF VSS VSS sg13_hv_nmos l=0.45u w=10u ng=1
XMT2A S1 VT2 VSS VSS sg13_hv_nmos l=0.45u w=900u ng=90
XMT2B S2 VT2 VSS VSS sg13_hv_nmos l=0.45u w=900u ng=90
XMT1A SA VT1 VSS VSS sg13_hv_nmos l=0.45u w=600u ng=60
XMT1B SB VT1 VSS VSS sg13_hv_nmos l=0.45u w=600u ng=60
XMRT RS VT2 VSS VSS sg13_hv_nmos l=0.45u w=50u ng=5
XMCT CT VT1 VSS VSS sg13_hv_nmos l=0.45u w=300u ng=30
XMNB PB VT1 VSS VSS sg13_hv_nmos l=0.45u w=10u ng=1
XMPB PB PB VDDA VDDA sg13_hv_pmos l=1u w=70u ng=7
XMPLV VLV PB VDDA VDDA sg13_hv_pmos l=1u w=7u ng=1
XMPQT QT PB VDDA VDDA sg13_hv_pmos l=1u w=30u ng=3
XMPQ2 VCMR PB VDDA VDDA sg13_hv_pmos l=1u w=30u ng=3
XMQA QX VLV QT QT sg13_hv_pmos l=1u w=40u ng=4
XMQB QY RS QT QT sg13_hv_pmos l=1u w=40u ng=4
XMQLA QX QY VSS VSS sg13_hv_nmos l=1u w=3.69u ng=1
XMQLB QY QY VSS VSS sg13_hv_nmos l=1u w=3.69u ng=1
XMQ2 VCMR QX VSS VSS sg13_hv_nmos l=1u w=7.37u ng=1
XMRI RD VCMR RS VSS sg13_hv_nmos l=0.45u w=40u ng=4
XMRC VDDA VCO RD VSS sg13_hv_nmos l=0.45u w=40u ng=4
XMA DA INP SA VSS sg13_hv_nmos l=0.75u w=380u ng=38
XMB DB INN SB VSS sg13_hv_nmos l=0.75u w=380u ng=38
XMP1A DA CA VDDA VDDA sg13_hv_pmos l=1u w=3920u ng=392
XMP1B DB CA VDDA VDDA sg13_hv_pmos l=1u w=3920u ng=392
XMCA CA VCMR CT VSS sg13_hv_nmos l=1u w=770u ng=77
XMCB CB CM CT VSS sg13_hv_nmos l=1u w=770u ng=77
XMPCA CA CA VDDA VDDA sg13_hv_pmos l=1u w=980u ng=98
XMPCB CB CB VDDA VDDA sg13_hv_pmos l=1u w=980u ng=98
XM1 OUT DB S1 VSS sg13_hv_nmos l=0.45u w=800u ng=80
XM2 M2D DA S2 VSS sg13_hv_nmos l=0.45u w=800u ng=80
XMC2 TOP VCO M2D VSS sg13_hv_nmos l=0.45u w=800u ng=80
XRE1_0 SA SB VSS rppd w=1u l=15.298u b=0
XRE1_1 SA SB VSS rppd w=1u l=15.298u b=0
XRE1_2 SA SB VSS rppd w=1u l=15.298u b=0
XRE1_3 SA SB VSS rppd w=1u l=15.298u b=0
XRE1_4 SA SB VSS rppd w=1u l=15.298u b=0
XRE1_5 SA SB VSS rppd w=1u l=15.298u b=0
XRDA_0 DA CM VSS rppd w=1u l=10.33u b=0
XRDA_1 DA CM VSS rppd w=1u l=10.33u b=0
XRDA_2 DA CM VSS rppd w=1u l=10.33u b=0
XRDA_3 DA CM VSS rppd w=1u l=10.33u b=0
XRDA_4 DA CM VSS rppd w=1u l=10.33u b=0
XRDA_5 DA CM VSS rppd w=1u l=10.33u b=0
XRDB_0 CM DB VSS rppd w=1u l=10.33u b=0
XRDB_1 CM DB VSS rppd w=1u l=10.33u b=0
XRDB_2 CM DB VSS rppd w=1u l=10.33u b=0
XRDB_3 CM DB VSS rppd w=1u l=10.33u b=0
XRDB_4 CM DB VSS rppd w=1u l=10.33u b=0
XRDB_5 CM DB VSS rppd w=1u l=10.33u b=0
XRE2_0 S1 S2 VSS rppd w=1u l=2.063u b=0
XRE2_1 S1 S2 VSS rppd w=1u l=2.063u b=0
XRE2_2 S1 S2 VSS rppd w=1u l=2.063u b=0
XRE2_3 S1 S2 VSS rppd w=1u l=2.063u b=0
XRE2_4 S1 S2 VSS rppd w=1u l=2.063u b=0
XRDUM_0 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_1 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_2 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_3 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_4 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_5 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_6 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_7 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_8 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_9 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_10 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_11 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_12 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRDUM_13 VDDO TOP VSS rppd w=1u l=2.648u b=0
XRLV_0 VLV VSS VSS rppd w=1u l=392.38u b=0
XRCO_0 VDDO VCO VSS rhigh w=0.5u l=123.431u b=0
XRQ_0 QX QZ VSS rppd w=1u l=18.683u b=0
XCQ QZ VCMR cap_cmim w=57.7u l=57.7u
XCCO VCO VSS cap_cmim w=163.3u l=163.3u
XCLV VLV VSS cap_cmim w=163.3u l=163.3u
XRT1_0 IREF VT1 VSS rhigh w=0.5u l=50u b=0
XCT1_0 VT1 VSS cap_cmim w=30u l=30u
XRT2_0 IREF VT2 VSS rhigh w=0.5u l=50u b=0
XCT2_0 VT2 VSS cap_cmim w=30u l=30u
XCT2_1 VT2 VSS cap_cmim w=30u l=30u
XCT2_2 VT2 VSS cap_cmim w=30u l=30u
XCT2_3 VT2 VSS cap_cmim w=30u l=30u
XCT2_4 VT2 VSS cap_cmim w=30u l=30u
XCT2_5 VT2 VSS cap_cmim w=30u l=30u
XCT2_6 VT2 VSS cap_cmim w=30u l=30u
XCT2_7 VT2 VSS cap_cmim w=30u l=30u
XCT2_8 VT2 VSS cap_cmim w=30u l=30u
XCT2_9 VT2 VSS cap_cmim w=30u l=30u
XCT2_10 VT2 VSS cap_cmim w=30u l=30u
XCT2_11 VT2 VSS cap_cmim w=30u l=30u
XCT2_12 VT2 VSS cap_cmim w=30u l=30u
XCT2_13 VT2 VSS cap_cmim w=30u l=30u
XCT2_14 VT2 VSS cap_cmim w=30u l=30u
XCT2_15 VT2 VSS cap_cmim w=30u l=30u
XCT2_16 VT2 VSS cap_cmim w=30u l=30u
XCT2_17 VT2 VSS cap_cmim w=30u l=30u
XCT2_18 VT2 VSS cap_cmim w=30u l=30u
XCT2_19 VT2 VSS cap_cmim w=30u l=30u
XCT2_20 VT2 VSS cap_cmim w=30u l=30u
XCT2_21 VT2 VSS cap_cmim w=30u l=30u
XCT2_22 VT2 VSS cap_cmim w=30u l=30u
XCT2_23 VT2 VSS cap_cmim w=30u l=30u
XCT2_24 VT2 VSS cap_cmim w=30u l=30u
XCT2_25 VT2 VSS cap_cmim w=30u l=30u
XCT2_26 VT2 VSS cap_cmim w=30u l=30u
XCT2_27 VT2 VSS cap_cmim w=30u l=30u
XCT2_28 VT2 VSS cap_cmim w=30u l=30u
.ends lld_gm
