* couplings in the form of a resistance-and-capacitance extraction: IN to OUT2 is 0.012f + 5e-18 + 3a = 20 aF, IN to OUT1 is 0.1 fF
.subckt pixel_amp IN OUT1 OUT2 VDD VSS
C0 IN__label5xt1 OUT2__label14xt2 0.012f
C1 OUT2 IN 5e-18
C2 in__a_1_2 out2__3 3a
C3 IN OUT1 0.1fF
C4 IN VDD 0.49f
R0 IN IN__label5xt1 1.2
.ends
.subckt other IN OUT2
C9 IN OUT2 1p
.ends
