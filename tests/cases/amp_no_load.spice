* flat netlist with MLD1 missing
.subckt pixel_amp IN OUT1 OUT2 PHI_RST_N PHI_C1_N PHI_C2 VRST VRST2 VCASP VCASN VB1 VB2 IN2 VDD VSS
X1 N1 IN VDD VDD sg13_lv_pmos w=3u l=0.5u
X2 OUT1 VCASP N1 VDD sg13_lv_pmos w=2u l=0.5u
X5 N2 IN2 VSS VSS sg13_lv_nmos w=1u l=0.5u
X6 OUT2 VCASN N2 VSS sg13_lv_nmos w=1u l=0.5u
X7 OUT2 VB2 VDD VDD sg13_lv_pmos w=0.5u l=1u
.ends
