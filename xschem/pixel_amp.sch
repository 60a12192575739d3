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
N 240 20 320 20 {}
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
N 920 -220 980 -220 {}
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
N 580 350 580 330 {}
N 580 380 640 380 {}
N 580 530 580 550 {}
N 580 500 640 500 {}
N 540 380 520 380 {}
N 540 500 520 500 {}
N 580 410 580 440 {}
N 580 440 580 470 {}
N 580 440 640 440 {}
N 580 440 360 440 {}
N 360 500 360 520 {}
N 980 350 980 330 {}
N 980 380 1040 380 {}
N 980 530 980 550 {}
N 980 500 1040 500 {}
N 980 410 980 440 {}
N 980 440 980 470 {}
N 980 440 1040 440 {}
N 940 380 920 380 {}
N 920 380 920 440 {}
N 920 440 920 500 {}
N 920 500 940 500 {}
N 920 440 900 440 {}
N 1240 350 1240 330 {}
N 1240 380 1300 380 {}
N 1240 530 1240 550 {}
N 1240 500 1300 500 {}
N 1240 410 1240 440 {}
N 1240 440 1240 470 {}
N 1240 440 1300 440 {}
N 1200 380 1180 380 {}
N 1180 380 1180 440 {}
N 1180 440 1180 500 {}
N 1180 500 1200 500 {}
N 1180 440 1160 440 {}
N 1480 410 1480 390 {}
N 1680 410 1680 390 {}
N 1680 470 1680 490 {}
N 1640 440 1620 440 {}
N 1680 440 1740 440 {}
N 1480 470 1480 490 {}
N 1440 440 1420 440 {}
N 1480 440 1540 440 {}
N -380 710 -380 690 {}
N -380 740 -320 740 {}
N -380 890 -380 910 {}
N -380 860 -320 860 {}
N -380 770 -380 800 {}
N -380 800 -380 830 {}
N -380 800 -320 800 {}
N -420 740 -440 740 {}
N -440 740 -440 800 {}
N -440 800 -440 860 {}
N -440 860 -420 860 {}
N -440 800 -460 800 {}
N 580 710 580 690 {}
N 580 740 640 740 {}
N 580 890 580 910 {}
N 580 860 640 860 {}
N 540 740 520 740 {}
N 540 860 520 860 {}
N 580 770 580 800 {}
N 580 800 580 830 {}
N 580 800 640 800 {}
N 580 800 360 800 {}
N 360 860 360 880 {}
N 980 710 980 690 {}
N 980 740 1040 740 {}
N 980 890 980 910 {}
N 980 860 1040 860 {}
N 980 770 980 800 {}
N 980 800 980 830 {}
N 980 800 1040 800 {}
N 940 740 920 740 {}
N 920 740 920 800 {}
N 920 800 920 860 {}
N 920 860 940 860 {}
N 920 800 900 800 {}
N 1240 710 1240 690 {}
N 1240 740 1300 740 {}
N 1240 890 1240 910 {}
N 1240 860 1300 860 {}
N 1240 770 1240 800 {}
N 1240 800 1240 830 {}
N 1240 800 1300 800 {}
N 1200 740 1180 740 {}
N 1180 740 1180 800 {}
N 1180 800 1180 860 {}
N 1180 860 1200 860 {}
N 1180 800 1160 800 {}
N 1480 770 1480 750 {}
N 1480 830 1480 850 {}
N 1440 800 1420 800 {}
N 1480 800 1540 800 {}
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
C {ipin.sym} -520 0 0 0 {name=p11 lab=VTIM}
C {iopin.sym} -480 30 0 0 {name=p12 lab=VB1}
C {iopin.sym} -480 60 0 0 {name=p13 lab=VB2}
C {iopin.sym} -480 90 0 0 {name=p14 lab=IN2}
C {iopin.sym} -480 120 0 0 {name=p15 lab=VDD}
C {iopin.sym} -480 150 0 0 {name=p16 lab=VSS}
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
C {lab_pin.sym} 380 20 0 0 {name=l39 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 240 20 0 0 {name=l40 sig_type=std_logic lab=VX1}
C {lab_pin.sym} 1040 -220 0 0 {name=l41 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 920 -220 0 0 {name=l42 sig_type=std_logic lab=VX2}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 380 0 0 {name=MRT1 w="tcleval([sizes::um MRT1 w])" l="tcleval([sizes::um MRT1 l])" ng=1 m="tcleval([sizes::get MRT1 m])" model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 500 0 0 {name=MTS1 w="tcleval([sizes::um MTS1 w])" l="tcleval([sizes::um MTS1 l])" ng=1 m="tcleval([sizes::get MTS1 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 380 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 550 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 500 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 380 0 0 {name=l47 sig_type=std_logic lab=PHI_C1_N}
C {lab_pin.sym} 520 500 0 0 {name=l48 sig_type=std_logic lab=VTIM}
C {lab_pin.sym} 640 440 0 1 {name=l49 sig_type=std_logic lab=T1}
C {sg13g2_pr/cap_cmim.sym} 360 470 0 0 {name=CT1 model=cap_cmim w="tcleval([sizes::um CT1 w])" l="tcleval([sizes::um CT1 l])" m="tcleval([sizes::get CT1 m])" spiceprefix=X}
C {lab_pin.sym} 360 520 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 380 0 0 {name=MTP1 w="tcleval([sizes::um MTP1 w])" l="tcleval([sizes::um MTP1 l])" ng=1 m="tcleval([sizes::get MTP1 m])" model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 500 0 0 {name=MTN1 w="tcleval([sizes::um MTN1 w])" l="tcleval([sizes::um MTN1 l])" ng=1 m="tcleval([sizes::get MTN1 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 380 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 550 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 500 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 440 0 1 {name=l55 sig_type=std_logic lab=H1}
C {lab_pin.sym} 900 440 0 0 {name=l56 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 380 0 0 {name=MTP2 w="tcleval([sizes::um MTP2 w])" l="tcleval([sizes::um MTP2 l])" ng=1 m="tcleval([sizes::get MTP2 m])" model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 500 0 0 {name=MTN2 w="tcleval([sizes::um MTN2 w])" l="tcleval([sizes::um MTN2 l])" ng=1 m="tcleval([sizes::get MTN2 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 330 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 380 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 550 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 440 0 1 {name=l61 sig_type=std_logic lab=H1N}
C {lab_pin.sym} 1160 440 0 0 {name=l62 sig_type=std_logic lab=H1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 440 0 0 {name=MHD1 w="tcleval([sizes::um MHD1 w])" l="tcleval([sizes::um MHD1 l])" ng=1 m="tcleval([sizes::get MHD1 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 390 0 0 {name=l63 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1480 490 0 0 {name=l64 sig_type=std_logic lab=VX1}
C {lab_pin.sym} 1420 440 0 0 {name=l65 sig_type=std_logic lab=H1N}
C {lab_pin.sym} 1540 440 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 440 0 0 {name=MHP1 w="tcleval([sizes::um MHP1 w])" l="tcleval([sizes::um MHP1 l])" ng=1 m="tcleval([sizes::get MHP1 m])" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 390 0 0 {name=l97 sig_type=std_logic lab=VX1}
C {lab_pin.sym} 1680 490 0 0 {name=l98 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1620 440 0 0 {name=l99 sig_type=std_logic lab=H1}
C {lab_pin.sym} 1740 440 0 1 {name=l100 sig_type=std_logic lab=VX1}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 740 0 0 {name=MCP2 w="tcleval([sizes::um MCP2 w])" l="tcleval([sizes::um MCP2 l])" ng=1 m="tcleval([sizes::get MCP2 m])" model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 860 0 0 {name=MCN2 w="tcleval([sizes::um MCN2 w])" l="tcleval([sizes::um MCN2 l])" ng=1 m="tcleval([sizes::get MCN2 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 690 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 740 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 910 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 860 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 800 0 1 {name=l71 sig_type=std_logic lab=C2N}
C {lab_pin.sym} -460 800 0 0 {name=l72 sig_type=std_logic lab=PHI_C2}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 740 0 0 {name=MRT2 w="tcleval([sizes::um MRT2 w])" l="tcleval([sizes::um MRT2 l])" ng=1 m="tcleval([sizes::get MRT2 m])" model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 860 0 0 {name=MTS2 w="tcleval([sizes::um MTS2 w])" l="tcleval([sizes::um MTS2 l])" ng=1 m="tcleval([sizes::get MTS2 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 740 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 910 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 860 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 740 0 0 {name=l77 sig_type=std_logic lab=C2N}
C {lab_pin.sym} 520 860 0 0 {name=l78 sig_type=std_logic lab=VTIM}
C {lab_pin.sym} 640 800 0 1 {name=l79 sig_type=std_logic lab=T2}
C {sg13g2_pr/cap_cmim.sym} 360 830 0 0 {name=CT2 model=cap_cmim w="tcleval([sizes::um CT2 w])" l="tcleval([sizes::um CT2 l])" m="tcleval([sizes::get CT2 m])" spiceprefix=X}
C {lab_pin.sym} 360 880 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 740 0 0 {name=MTP3 w="tcleval([sizes::um MTP3 w])" l="tcleval([sizes::um MTP3 l])" ng=1 m="tcleval([sizes::get MTP3 m])" model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 860 0 0 {name=MTN3 w="tcleval([sizes::um MTN3 w])" l="tcleval([sizes::um MTN3 l])" ng=1 m="tcleval([sizes::get MTN3 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 740 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 910 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 860 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 800 0 1 {name=l85 sig_type=std_logic lab=G2}
C {lab_pin.sym} 900 800 0 0 {name=l86 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 740 0 0 {name=MTP4 w="tcleval([sizes::um MTP4 w])" l="tcleval([sizes::um MTP4 l])" ng=1 m="tcleval([sizes::get MTP4 m])" model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 860 0 0 {name=MTN4 w="tcleval([sizes::um MTN4 w])" l="tcleval([sizes::um MTN4 l])" ng=1 m="tcleval([sizes::get MTN4 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 690 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 740 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 910 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 860 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 800 0 1 {name=l91 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1160 800 0 0 {name=l92 sig_type=std_logic lab=G2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 800 0 0 {name=MHD2 w="tcleval([sizes::um MHD2 w])" l="tcleval([sizes::um MHD2 l])" ng=1 m="tcleval([sizes::get MHD2 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l93 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1480 850 0 0 {name=l94 sig_type=std_logic lab=VX2}
C {lab_pin.sym} 1420 800 0 0 {name=l95 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1540 800 0 1 {name=l96 sig_type=std_logic lab=VSS}
