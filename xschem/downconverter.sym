v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* downconverter.sym    Symbol of the image-reject downconverter
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 100 -80 100 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=RFP dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RFN dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LOIP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=LOIN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=LOQP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=LOQN dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VG dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=IFP dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=IFN dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {RFP} -75 -106 0 0 0.2 0.2 {}
T {RFN} -75 -86 0 0 0.2 0.2 {}
T {LOIP} -75 -26 0 0 0.2 0.2 {}
T {LOIN} -75 -6 0 0 0.2 0.2 {}
T {LOQP} -75 14 0 0 0.2 0.2 {}
T {LOQN} -75 34 0 0 0.2 0.2 {}
T {VG} -75 94 0 0 0.2 0.2 {}
T {IFP} 75 -106 0 1 0.2 0.2 {}
T {IFN} 75 -86 0 1 0.2 0.2 {}
T {VSS} -10 104 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -136 0 0 0.2 0.2 {}
