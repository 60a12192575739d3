v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 120 -40 140 -40 {}
L 4 120 -120 140 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 120 40 140 40 {}
L 4 120 60 140 60 {}
L 4 120 80 140 80 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=IN dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=OUT1 dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=OUT2 dir=out}
B 5 -142.5 -82.5 -137.5 -77.5 {name=PHI_RST_N dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=PHI_C1_N dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=PHI_C2 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=VRST dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VRST2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VCASP dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=VCASN dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=VTIM dir=in}
B 5 137.5 37.5 142.5 42.5 {name=VB1 dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=VB2 dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=IN2 dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -185 0 0 0.2 0.2 {}
T {IN} -115 -127.5 0 0 0.2 0.2 {}
T {OUT2} 115 -127.5 0 1 0.2 0.2 {}
T {OUT1} 115 -47.5 0 1 0.2 0.2 {}
T {PHI_RST_N} -115 -87.5 0 0 0.2 0.2 {}
T {PHI_C1_N} -115 -67.5 0 0 0.2 0.2 {}
T {PHI_C2} -115 -47.5 0 0 0.2 0.2 {}
T {VRST} -115 -7.5 0 0 0.2 0.2 {}
T {VRST2} -115 12.5 0 0 0.2 0.2 {}
T {VCASP} -115 52.5 0 0 0.2 0.2 {}
T {VCASN} -115 72.5 0 0 0.2 0.2 {}
T {VTIM} -115 112.5 0 0 0.2 0.2 {}
T {VB1} 115 32.5 0 1 0.2 0.2 {}
T {VB2} 115 52.5 0 1 0.2 0.2 {}
T {IN2} 115 72.5 0 1 0.2 0.2 {}
T {VDD} 5 -155 0 0 0.2 0.2 {}
T {VSS} 5 137.5 0 0 0.2 0.2 {}
