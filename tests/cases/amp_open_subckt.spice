* netlist whose subcircuit never ends
.subckt pixel_amp IN OUT1 OUT2 VDD VSS
X1 N1 IN VDD VDD sg13_lv_pmos w=3u l=0.5u
