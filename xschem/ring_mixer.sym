v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* ring_mixer.sym    Symbol of the passive ring mixer
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RFP dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RFN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=LOP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=LON dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=IFP dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=IFN dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VG dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {RFP} -55 -66 0 0 0.2 0.2 {}
T {RFN} -55 -46 0 0 0.2 0.2 {}
T {LOP} -55 14 0 0 0.2 0.2 {}
T {LON} -55 34 0 0 0.2 0.2 {}
T {IFP} 55 -66 0 1 0.2 0.2 {}
T {IFN} 55 -46 0 1 0.2 0.2 {}
T {VG} -8 -76 0 0 0.2 0.2 {}
T {VSS} -10 64 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -96 0 0 0.2 0.2 {}
