v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias of the pixel_amp testbenches. MREP1 and MREP2 copy MIN1 and MIN2, and MBCASP
and MBCASN are the cascode bias diodes, as benches/frame.spice draws them for the benches.
MBTIM is a diode sized like MTS1 that sets VTIM, the bias of the hold timers.
The reference currents are the only ideal elements.} -440 -320 0 0 0.3 0.3 {}
N 20 -30 20 -60 {}
N 20 0 60 0 {}
N 20 30 20 60 {}
N -20 0 -40 0 {}
N -40 0 -40 60 {}
N -40 60 20 60 {}
N 20 60 80 60 {}
N 220 -30 220 -60 {}
N 220 0 260 0 {}
N 220 30 220 60 {}
N 180 0 160 0 {}
N 160 0 160 60 {}
N 160 60 220 60 {}
N 220 60 280 60 {}
N 20 330 20 360 {}
N 20 300 60 300 {}
N 20 270 20 240 {}
N -20 300 -40 300 {}
N -40 300 -40 240 {}
N -40 240 20 240 {}
N 20 240 80 240 {}
N 220 330 220 360 {}
N 220 300 260 300 {}
N 220 270 220 240 {}
N 180 300 160 300 {}
N 160 300 160 240 {}
N 160 240 220 240 {}
N 220 240 280 240 {}
N 420 330 420 360 {}
N 420 300 460 300 {}
N 420 270 420 240 {}
N 380 300 360 300 {}
N 360 300 360 240 {}
N 360 240 420 240 {}
N 420 240 480 240 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -140 0 0 {name=p3 lab=VRST}
C {opin.sym} -400 -110 0 0 {name=p4 lab=VRST2}
C {opin.sym} -400 -80 0 0 {name=p5 lab=VCASP}
C {opin.sym} -400 -50 0 0 {name=p6 lab=VCASN}
C {opin.sym} -400 -20 0 0 {name=p7 lab=VTIM}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREP1 w="tcleval([sizes::um MIN1 w])" l="tcleval([sizes::um MIN1 l])" ng=1 m="tcleval([sizes::get MIN1 m])" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=VRST}
C {isource.sym} 20 90 0 0 {name=IREF1 value="tcleval([sizes::current stage1])"}
C {lab_pin.sym} 20 120 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MBCASP w="tcleval([sizes::um MBCASP w])" l="tcleval([sizes::um MBCASP l])" ng=1 m="tcleval([sizes::get MBCASP m])" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 60 0 1 {name=l7 sig_type=std_logic lab=VCASP}
C {isource.sym} 220 90 0 0 {name=IREF2 value="tcleval([sizes::current stage1])"}
C {lab_pin.sym} 220 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MREP2 w="tcleval([sizes::um MIN2 w])" l="tcleval([sizes::um MIN2 l])" ng=1 m="tcleval([sizes::get MIN2 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 360 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 240 0 1 {name=l11 sig_type=std_logic lab=VRST2}
C {isource.sym} 20 210 0 0 {name=IREF3 value="tcleval([sizes::current stage2])"}
C {lab_pin.sym} 20 180 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MBCASN w="tcleval([sizes::um MBCASN w])" l="tcleval([sizes::um MBCASN l])" ng=1 m="tcleval([sizes::get MBCASN m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 360 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 300 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 240 0 1 {name=l15 sig_type=std_logic lab=VCASN}
C {isource.sym} 220 210 0 0 {name=IREF4 value="tcleval([sizes::current stage2])"}
C {lab_pin.sym} 220 180 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MBTIM w="tcleval([sizes::um MTS1 w])" l="tcleval([sizes::um MTS1 l])" ng=1 m="tcleval([sizes::get MTS1 m])" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 360 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 240 0 1 {name=l19 sig_type=std_logic lab=VTIM}
C {isource.sym} 420 210 0 0 {name=IREF5 value="tcleval([sizes::current timer])"}
C {lab_pin.sym} 420 180 0 0 {name=l20 sig_type=std_logic lab=VDD}
