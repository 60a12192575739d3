* generated: build/pixel_amp.spice of commit 57b2dea, written there by make netlist (xschem); kept for benches/prototype.tcl
.subckt pixel_amp IN OUT1 OUT2 PHI_RST_N PHI_C1_N PHI_C2 VRST VRST2 VCASP VCASN VB1 VB2 IN2 VDD VSS
*.PININFO IN:B OUT1:O OUT2:O PHI_RST_N:I PHI_C1_N:I PHI_C2:I VRST:I VRST2:I VCASP:I VCASN:I VB1:B VB2:B IN2:B VDD:B VSS:B
XMRST IN PHI_RST_N VRST VRST sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMIN1 N1 IN VDD VDD sg13_lv_pmos w=6.15u l=0.13u ng=1 m=1
XMCAS1 OUT1 VCASP N1 VDD sg13_lv_pmos w=4.9u l=0.35u ng=1 m=1
XMLD1 OUT1 VB1 VSS VSS sg13_lv_nmos w=0.825u l=2.5u ng=1 m=1
XMSW1 VB1 PHI_C1_N VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XCSTR1 VB1 VSS cap_cmim w=11.0u l=21.06u m=1
XMDIO1 VB1 VB1 OUT1 VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XCC IN2 OUT1 cap_cmim w=4.2u l=4.2u m=1
XMLD2 OUT2 VB2 VDD VDD sg13_lv_pmos w=1.645u l=0.18u ng=1 m=1
XMCAS2 OUT2 VCASN N2 VSS sg13_lv_nmos w=1.82u l=0.5u ng=1 m=1
XMIN2 N2 IN2 VSS VSS sg13_lv_nmos w=0.41u l=0.5u ng=1 m=1
XMCLP2 IN2 PHI_C2 VRST2 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XCSTR2 VB2 VDD cap_cmim w=11.0u l=21.06u m=1
XMSW2 VB2 PHI_C2 VSS VSS sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMDIO2 VB2 VB2 OUT2 VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 m=1
.ends
