v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* polyphase_filter.sym    Symbol of the two-stage RC polyphase filter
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
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 0 100 0 120 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IN0 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=IN2 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=IN3 dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=OUT0 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=OUT2 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=OUT3 dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {IN0} -55 -66 0 0 0.2 0.2 {}
T {IN1} -55 -26 0 0 0.2 0.2 {}
T {IN2} -55 14 0 0 0.2 0.2 {}
T {IN3} -55 54 0 0 0.2 0.2 {}
T {OUT0} 55 -66 0 1 0.2 0.2 {}
T {OUT1} 55 -26 0 1 0.2 0.2 {}
T {OUT2} 55 14 0 1 0.2 0.2 {}
T {OUT3} 55 54 0 1 0.2 0.2 {}
T {VSS} -10 84 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -116 0 0 0.2 0.2 {}
