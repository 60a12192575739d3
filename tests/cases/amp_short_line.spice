* flat netlist with a transistor line that lost its bulk net
.subckt pixel_amp IN OUT1 OUT2 PHI_RST_N PHI_C1_N PHI_C2 VRST VRST2 VCASP VCASN VB1 VB2 IN2 VDD VSS
X1 N1 IN VDD sg13_lv_pmos w=3u l=0.5u
.ends
