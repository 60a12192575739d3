v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XBIAS"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 120 0 140 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=VRST dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VRST2 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VCASP dir=out}
B 5 117.5 57.5 122.5 62.5 {name=VCASN dir=out}
B 5 117.5 97.5 122.5 102.5 {name=VTIM dir=out}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -105 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 97.5 0 0 0.2 0.2 {}
T {VRST} 95 -67.5 0 1 0.2 0.2 {}
T {VRST2} 95 -27.5 0 1 0.2 0.2 {}
T {VCASP} 95 12.5 0 1 0.2 0.2 {}
T {VCASN} 95 52.5 0 1 0.2 0.2 {}
T {VTIM} 95 92.5 0 1 0.2 0.2 {}
