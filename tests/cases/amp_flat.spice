* flat netlist in the form of an extraction: renumbered devices, split nets in the form NET__PIECE, drain and source swapped on x4 and x10
.subckt pixel_amp IN OUT1 OUT2 PHI_RST_N PHI_C1_N PHI_C2 VRST VRST2 VCASP VCASN VB1 VB2 IN2 VDD VSS
X0 IN PHI_RST_N VRST VRST sg13_lv_pmos w=0.15u l=0.5u
X1 n1 IN__label5xt1 VDD__label0xt8 VDD sg13_lv_pmos w=3u l=0.5u
X2 OUT1__label11xt3 VCASP n1__a_1260_612t0 VDD sg13_lv_pmos w=2u l=0.5u
X3 OUT1 VB1 VSS VSS sg13_lv_nmos w=0.6u l=2u
X4 OUT1 VB1 VB1 VSS sg13_lv_nmos w=0.15u l=1u
X5 N2 IN2 VSS VSS sg13_lv_nmos w=1u l=0.5u
X6 OUT2 VCASN N2 VSS sg13_lv_nmos
+ w=1u l=0.5u
X7 VDD VB2 OUT2 VDD sg13_lv_pmos w=0.5u l=1u
X8 VB2 VB2 OUT2 VDD sg13_lv_pmos w=0.15u l=10u
X9 OUT2__1 VB2 VDD VDD sg13_lv_pmos w=0.5u l=1u
X10 VDD PHI_C1_N VB1__2 VDD sg13_lv_pmos w=0.15u l=1u
X11 VB2 PHI_C2 VSS VSS sg13_lv_nmos w=0.15u l=4u
C0 IN OUT2 0.01f
.ends
