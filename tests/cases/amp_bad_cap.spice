* a capacitor whose value cannot be read
.subckt pixel_amp IN OUT1 OUT2 VDD VSS
C0 IN OUT2 lots
.ends
