* generated: build/pixel_amp.spice of the cell with the delayed hold, written by make netlist (xschem), for the bench frame's tests
.subckt pixel_amp IN OUT1 OUT2 PHI_RST_N PHI_C1_N PHI_C2 VRST VRST2 VCASP VCASN VTIM VB1 VB2 IN2 VDD VSS
*.PININFO IN:B OUT1:O OUT2:O PHI_RST_N:I PHI_C1_N:I PHI_C2:I VRST:I VRST2:I VCASP:I VCASN:I VTIM:I VB1:B VB2:B IN2:B VDD:B VSS:B
XMRST IN PHI_RST_N VRST VRST sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMIN1 N1 IN VDD VDD sg13_lv_pmos w=0.51u l=0.13u ng=1 m=1
XMCAS1 OUT1 VCASP N1 VDD sg13_lv_pmos w=3.685u l=0.25u ng=1 m=1
XMLD1 OUT1 VB1 VSS VSS sg13_lv_nmos w=0.67u l=2.0u ng=1 m=1
XMSW1 VX1 PHI_C1_N VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XCSTR1 VB1 VSS cap_cmim w=11.0u l=21.06u m=1
XMDIO1 VX1 VX1 OUT1 VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 m=1
XCC IN2 OUT1 cap_cmim w=4.2u l=4.2u m=1
XMLD2 OUT2 VB2 VDD VDD sg13_lv_pmos w=2.26u l=0.25u ng=1 m=1
XMCAS2 OUT2 VCASN N2 VSS sg13_lv_nmos w=1.81u l=0.5u ng=1 m=1
XMIN2 N2 IN2 VSS VSS sg13_lv_nmos w=0.41u l=0.5u ng=1 m=1
XMCLP2 IN2 PHI_C2 VRST2 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XCSTR2 VB2 VDD cap_cmim w=11.0u l=21.06u m=1
XMSW2 VX2 PHI_C2 VSS VSS sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMDIO2 VX2 VX2 OUT2 VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XMRT1 T1 PHI_C1_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTS1 T1 VTIM VSS VSS sg13_lv_nmos w=0.2u l=12.0u ng=1 m=1
XCT1 T1 VSS cap_cmim w=4.2u l=4.2u m=1
XMTP1 H1 T1 VDD VDD sg13_lv_pmos w=0.405u l=0.5u ng=1 m=1
XMTN1 H1 T1 VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1
XMTP2 H1N H1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTN2 H1N H1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMHD1 VB1 H1N VX1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMHP1 VB1 H1 VX1 VX1 sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMCP2 C2N PHI_C2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMCN2 C2N PHI_C2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRT2 T2 C2N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTS2 T2 VTIM VSS VSS sg13_lv_nmos w=0.2u l=12.0u ng=1 m=1
XCT2 T2 VSS cap_cmim w=4.2u l=4.2u m=1
XMTP3 G2 T2 VDD VDD sg13_lv_pmos w=0.405u l=0.5u ng=1 m=1
XMTN3 G2 T2 VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1
XMTP4 H2 G2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTN4 H2 G2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMHD2 VB2 H2 VX2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
