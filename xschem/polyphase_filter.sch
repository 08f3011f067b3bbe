v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* polyphase_filter.sch    Two-stage RC polyphase filter, four phases
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Phase k = 0..3, indices mod 4, instance numbers below
R(k+1)  R1_k  IN_k to MID_k   l = filter_r1_length_k
R(k+5)  R2_k  MID_k to OUT_k  l = filter_r2_length_k
C(k+1)  C1_k  top plate MID_k, bottom plate IN_(k-1)
C(k+5)  C2_k  top plate OUT_k, bottom plate MID_(k-1)} -240 -420 0 0 0.3 0.3 {}
C {iopin.sym} -240 -140 0 1 {name=p1 lab=IN0}
C {iopin.sym} -240 -110 0 1 {name=p2 lab=IN1}
C {iopin.sym} -240 -80 0 1 {name=p3 lab=IN2}
C {iopin.sym} -240 -50 0 1 {name=p4 lab=IN3}
C {iopin.sym} -240 -20 0 1 {name=p5 lab=OUT0}
C {iopin.sym} -240 10 0 1 {name=p6 lab=OUT1}
C {iopin.sym} -240 40 0 1 {name=p7 lab=OUT2}
C {iopin.sym} -240 70 0 1 {name=p8 lab=OUT3}
C {iopin.sym} -240 100 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R1
w="tcleval($\{filter_r1_width\}u)"
l="tcleval($\{filter_r1_length_0\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -130 0 0 {name=l1 sig_type=std_logic lab=IN0}
C {lab_pin.sym} 100 -70 0 0 {name=l2 sig_type=std_logic lab=MID0}
C {sg13g2_pr/cap_cmim.sym} 240 -100 0 0 {name=C1
model=cap_cmim
w="tcleval($\{filter_cap_width\}u)"
l="tcleval($\{filter_cap_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 -130 0 0 {name=l3 sig_type=std_logic lab=MID0}
C {lab_pin.sym} 240 -70 0 0 {name=l4 sig_type=std_logic lab=IN3}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R2
w="tcleval($\{filter_r1_width\}u)"
l="tcleval($\{filter_r1_length_1\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -130 0 0 {name=l5 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 400 -70 0 0 {name=l6 sig_type=std_logic lab=MID1}
C {sg13g2_pr/cap_cmim.sym} 540 -100 0 0 {name=C2
model=cap_cmim
w="tcleval($\{filter_cap_width\}u)"
l="tcleval($\{filter_cap_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 540 -130 0 0 {name=l7 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 540 -70 0 0 {name=l8 sig_type=std_logic lab=IN0}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R3
w="tcleval($\{filter_r1_width\}u)"
l="tcleval($\{filter_r1_length_2\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -130 0 0 {name=l9 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 700 -70 0 0 {name=l10 sig_type=std_logic lab=MID2}
C {sg13g2_pr/cap_cmim.sym} 840 -100 0 0 {name=C3
model=cap_cmim
w="tcleval($\{filter_cap_width\}u)"
l="tcleval($\{filter_cap_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 -130 0 0 {name=l11 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 840 -70 0 0 {name=l12 sig_type=std_logic lab=IN1}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R4
w="tcleval($\{filter_r1_width\}u)"
l="tcleval($\{filter_r1_length_3\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -130 0 0 {name=l13 sig_type=std_logic lab=IN3}
C {lab_pin.sym} 1000 -70 0 0 {name=l14 sig_type=std_logic lab=MID3}
C {sg13g2_pr/cap_cmim.sym} 1140 -100 0 0 {name=C4
model=cap_cmim
w="tcleval($\{filter_cap_width\}u)"
l="tcleval($\{filter_cap_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1140 -130 0 0 {name=l15 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 1140 -70 0 0 {name=l16 sig_type=std_logic lab=IN2}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R5
w="tcleval($\{filter_r2_width\}u)"
l="tcleval($\{filter_r2_length_0\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 70 0 0 {name=l17 sig_type=std_logic lab=MID0}
C {lab_pin.sym} 100 130 0 0 {name=l18 sig_type=std_logic lab=OUT0}
C {sg13g2_pr/cap_cmim.sym} 240 100 0 0 {name=C5
model=cap_cmim
w="tcleval($\{filter_cap_width\}u)"
l="tcleval($\{filter_cap_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 70 0 0 {name=l19 sig_type=std_logic lab=OUT0}
C {lab_pin.sym} 240 130 0 0 {name=l20 sig_type=std_logic lab=MID3}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R6
w="tcleval($\{filter_r2_width\}u)"
l="tcleval($\{filter_r2_length_1\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 70 0 0 {name=l21 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 400 130 0 0 {name=l22 sig_type=std_logic lab=OUT1}
C {sg13g2_pr/cap_cmim.sym} 540 100 0 0 {name=C6
model=cap_cmim
w="tcleval($\{filter_cap_width\}u)"
l="tcleval($\{filter_cap_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 540 70 0 0 {name=l23 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 540 130 0 0 {name=l24 sig_type=std_logic lab=MID0}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=R7
w="tcleval($\{filter_r2_width\}u)"
l="tcleval($\{filter_r2_length_2\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 70 0 0 {name=l25 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 700 130 0 0 {name=l26 sig_type=std_logic lab=OUT2}
C {sg13g2_pr/cap_cmim.sym} 840 100 0 0 {name=C7
model=cap_cmim
w="tcleval($\{filter_cap_width\}u)"
l="tcleval($\{filter_cap_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 70 0 0 {name=l27 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 840 130 0 0 {name=l28 sig_type=std_logic lab=MID1}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R8
w="tcleval($\{filter_r2_width\}u)"
l="tcleval($\{filter_r2_length_3\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 70 0 0 {name=l29 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 1000 130 0 0 {name=l30 sig_type=std_logic lab=OUT3}
C {sg13g2_pr/cap_cmim.sym} 1140 100 0 0 {name=C8
model=cap_cmim
w="tcleval($\{filter_cap_width\}u)"
l="tcleval($\{filter_cap_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1140 70 0 0 {name=l31 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 1140 130 0 0 {name=l32 sig_type=std_logic lab=MID2}
