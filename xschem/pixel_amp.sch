v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -310 220 -330 {}
N 180 -280 160 -280 {}
N 220 -280 280 -280 {}
N 220 -250 220 -220 {}
N 220 -220 380 -220 {}
N 420 -250 420 -270 {}
N 420 -220 480 -220 {}
N 420 -190 420 -170 {}
N 420 -170 420 -150 {}
N 380 -120 360 -120 {}
N 420 -120 480 -120 {}
N 420 -90 420 -50 {}
N 420 -50 420 -10 {}
N 420 50 420 70 {}
N 420 20 480 20 {}
N 240 -70 240 -90 {}
N 200 -40 180 -40 {}
N 240 -40 300 -40 {}
N 240 -10 240 20 {}
N 160 20 240 20 {}
N 240 20 320 20 {}
N 320 20 380 20 {}
N 160 110 160 130 {}
N 160 20 160 50 {}
N 320 140 320 160 {}
N 320 110 380 110 {}
N 320 20 320 50 {}
N 320 50 320 80 {}
N 280 50 320 50 {}
N 280 50 280 110 {}
N 420 -50 500 -50 {}
N 500 -50 820 -50 {}
N 880 -50 960 -50 {}
N 960 -50 960 20 {}
N 960 20 1040 20 {}
N 1080 -250 1080 -270 {}
N 1080 -220 1140 -220 {}
N 1080 -190 1080 -150 {}
N 1080 -150 1080 -110 {}
N 1080 -150 1260 -150 {}
N 1040 -80 1020 -80 {}
N 1080 -80 1140 -80 {}
N 1080 -50 1080 -30 {}
N 1080 -30 1080 -10 {}
N 1080 50 1080 70 {}
N 1080 20 1140 20 {}
N 920 110 900 110 {}
N 960 140 960 160 {}
N 960 110 1020 110 {}
N 960 20 960 80 {}
N 860 -310 860 -330 {}
N 860 -250 860 -220 {}
N 860 -220 920 -220 {}
N 920 -220 980 -220 {}
N 980 -220 1040 -220 {}
N 880 -160 860 -160 {}
N 920 -130 920 -110 {}
N 920 -160 980 -160 {}
N 920 -190 920 -220 {}
N 980 -350 980 -370 {}
N 980 -320 1040 -320 {}
N 980 -290 980 -240 {}
N 980 -240 980 -220 {}
N 940 -240 980 -240 {}
N 940 -240 940 -320 {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -480 -270 0 0 {name=p2 lab=OUT1}
C {opin.sym} -480 -240 0 0 {name=p3 lab=OUT2}
C {ipin.sym} -520 -210 0 0 {name=p4 lab=PHI_RST_N}
C {ipin.sym} -520 -180 0 0 {name=p5 lab=PHI_C1_N}
C {ipin.sym} -520 -150 0 0 {name=p6 lab=PHI_C2}
C {ipin.sym} -520 -120 0 0 {name=p7 lab=VRST}
C {ipin.sym} -520 -90 0 0 {name=p8 lab=VRST2}
C {ipin.sym} -520 -60 0 0 {name=p9 lab=VCASP}
C {ipin.sym} -520 -30 0 0 {name=p10 lab=VCASN}
C {iopin.sym} -480 0 0 0 {name=p11 lab=VB1}
C {iopin.sym} -480 30 0 0 {name=p12 lab=VB2}
C {iopin.sym} -480 60 0 0 {name=p13 lab=IN2}
C {iopin.sym} -480 90 0 0 {name=p14 lab=VDD}
C {iopin.sym} -480 120 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -280 0 0 {name=MRST w="tcleval([sizes::um MRST w])" l="tcleval([sizes::um MRST l])" ng=1 m="tcleval([sizes::get MRST m])" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l1 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 160 -280 0 0 {name=l2 sig_type=std_logic lab=PHI_RST_N}
C {lab_pin.sym} 280 -280 0 1 {name=l3 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 220 -220 0 0 {name=l4 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MIN1 w="tcleval([sizes::um MIN1 w])" l="tcleval([sizes::um MIN1 l])" ng=1 m="tcleval([sizes::get MIN1 m])" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -220 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l7 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MCAS1 w="tcleval([sizes::um MCAS1 w])" l="tcleval([sizes::um MCAS1 l])" ng=1 m="tcleval([sizes::get MCAS1 m])" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -120 0 0 {name=l8 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 480 -120 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MLD1 w="tcleval([sizes::um MLD1 w])" l="tcleval([sizes::um MLD1 l])" ng=1 m="tcleval([sizes::get MLD1 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 20 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -40 0 0 {name=MSW1 w="tcleval([sizes::um MSW1 w])" l="tcleval([sizes::um MSW1 l])" ng=1 m="tcleval([sizes::get MSW1 m])" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -90 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -40 0 0 {name=l13 sig_type=std_logic lab=PHI_C1_N}
C {lab_pin.sym} 300 -40 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 20 0 0 {name=l15 sig_type=std_logic lab=VB1}
C {sg13g2_pr/cap_cmim.sym} 160 80 0 0 {name=CSTR1 model=cap_cmim w="tcleval([sizes::um CSTR1 w])" l="tcleval([sizes::um CSTR1 l])" m="tcleval([sizes::get CSTR1 m])" spiceprefix=X}
C {lab_pin.sym} 160 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 110 0 0 {name=MDIO1 w="tcleval([sizes::um MDIO1 w])" l="tcleval([sizes::um MDIO1 l])" ng=1 m="tcleval([sizes::get MDIO1 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 160 0 0 {name=l17 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 380 110 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -50 0 1 {name=l19 sig_type=std_logic lab=OUT1}
C {sg13g2_pr/cap_cmim.sym} 850 -50 1 0 {name=CC model=cap_cmim w="tcleval([sizes::um CC w])" l="tcleval([sizes::um CC l])" m="tcleval([sizes::get CC m])" spiceprefix=X}
C {lab_pin.sym} 960 -50 0 1 {name=l20 sig_type=std_logic lab=IN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -220 0 0 {name=MLD2 w="tcleval([sizes::um MLD2 w])" l="tcleval([sizes::um MLD2 l])" ng=1 m="tcleval([sizes::get MLD2 m])" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -270 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -220 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -150 0 1 {name=l23 sig_type=std_logic lab=OUT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -80 0 0 {name=MCAS2 w="tcleval([sizes::um MCAS2 w])" l="tcleval([sizes::um MCAS2 l])" ng=1 m="tcleval([sizes::get MCAS2 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=l24 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1140 -80 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -30 0 1 {name=l26 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 20 0 0 {name=MIN2 w="tcleval([sizes::um MIN2 w])" l="tcleval([sizes::um MIN2 l])" ng=1 m="tcleval([sizes::get MIN2 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 70 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 20 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 110 0 0 {name=MCLP2 w="tcleval([sizes::um MCLP2 w])" l="tcleval([sizes::um MCLP2 l])" ng=1 m="tcleval([sizes::get MCLP2 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 110 0 0 {name=l29 sig_type=std_logic lab=PHI_C2}
C {lab_pin.sym} 960 160 0 0 {name=l30 sig_type=std_logic lab=VRST2}
C {lab_pin.sym} 1020 110 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 860 -280 2 0 {name=CSTR2 model=cap_cmim w="tcleval([sizes::um CSTR2 w])" l="tcleval([sizes::um CSTR2 l])" m="tcleval([sizes::get CSTR2 m])" spiceprefix=X}
C {lab_pin.sym} 860 -330 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -220 0 0 {name=l33 sig_type=std_logic lab=VB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -160 0 0 {name=MSW2 w="tcleval([sizes::um MSW2 w])" l="tcleval([sizes::um MSW2 l])" ng=1 m="tcleval([sizes::get MSW2 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -160 0 0 {name=l34 sig_type=std_logic lab=PHI_C2}
C {lab_pin.sym} 920 -110 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -320 0 0 {name=MDIO2 w="tcleval([sizes::um MDIO2 w])" l="tcleval([sizes::um MDIO2 l])" ng=1 m="tcleval([sizes::get MDIO2 m])" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -370 0 0 {name=l37 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1040 -320 0 1 {name=l38 sig_type=std_logic lab=VDD}
