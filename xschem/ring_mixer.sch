v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* ring_mixer.sch    Passive ring mixer with capacitive LO drive
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -140 0 1 {name=p1 lab=RFP}
C {iopin.sym} -240 -110 0 1 {name=p2 lab=RFN}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=LOP}
C {ipin.sym} -240 -50 0 0 {name=p4 lab=LON}
C {iopin.sym} -240 -20 0 1 {name=p5 lab=IFP}
C {iopin.sym} -240 10 0 1 {name=p6 lab=IFN}
C {ipin.sym} -240 40 0 0 {name=p7 lab=VG}
C {iopin.sym} -240 70 0 1 {name=p8 lab=VSS}
N 60 0 140 0 {lab=G1}
C {lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=G1}
N 60 -30 60 0 {lab=G1}
N 60 0 60 30 {lab=G1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M1
l="tcleval($\{switch_length\}u)"
w="tcleval($\{switch_width\}u)"
ng="tcleval($switch_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 1 {name=l2 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 180 30 0 1 {name=l3 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 180 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 60 -60 2 0 {name=C1
model=cap_cmim
w="tcleval($\{coupling_width\}u)"
l="tcleval($\{coupling_length\}u)"
m="tcleval($coupling_count)"
spiceprefix=X
}
C {lab_pin.sym} 60 -90 0 0 {name=l5 sig_type=std_logic lab=LOP}
C {sg13g2_pr/rppd.sym} 60 60 0 0 {name=R1
w="tcleval($\{bias_width\}u)"
l="tcleval($\{bias_length\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 90 0 0 {name=l6 sig_type=std_logic lab=VG}
N 360 0 440 0 {lab=G2}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=G2}
N 360 -30 360 0 {lab=G2}
N 360 0 360 30 {lab=G2}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2
l="tcleval($\{switch_length\}u)"
w="tcleval($\{switch_width\}u)"
ng="tcleval($switch_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -30 0 1 {name=l8 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 480 30 0 1 {name=l9 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 480 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 -60 2 0 {name=C2
model=cap_cmim
w="tcleval($\{coupling_width\}u)"
l="tcleval($\{coupling_length\}u)"
m="tcleval($coupling_count)"
spiceprefix=X
}
C {lab_pin.sym} 360 -90 0 0 {name=l11 sig_type=std_logic lab=LOP}
C {sg13g2_pr/rppd.sym} 360 60 0 0 {name=R2
w="tcleval($\{bias_width\}u)"
l="tcleval($\{bias_length\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 90 0 0 {name=l12 sig_type=std_logic lab=VG}
N 660 0 740 0 {lab=G3}
C {lab_pin.sym} 700 0 0 0 {name=l13 sig_type=std_logic lab=G3}
N 660 -30 660 0 {lab=G3}
N 660 0 660 30 {lab=G3}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M3
l="tcleval($\{switch_length\}u)"
w="tcleval($\{switch_width\}u)"
ng="tcleval($switch_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -30 0 1 {name=l14 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 780 30 0 1 {name=l15 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 780 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -60 2 0 {name=C3
model=cap_cmim
w="tcleval($\{coupling_width\}u)"
l="tcleval($\{coupling_length\}u)"
m="tcleval($coupling_count)"
spiceprefix=X
}
C {lab_pin.sym} 660 -90 0 0 {name=l17 sig_type=std_logic lab=LON}
C {sg13g2_pr/rppd.sym} 660 60 0 0 {name=R3
w="tcleval($\{bias_width\}u)"
l="tcleval($\{bias_length\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 90 0 0 {name=l18 sig_type=std_logic lab=VG}
N 960 0 1040 0 {lab=G4}
C {lab_pin.sym} 1000 0 0 0 {name=l19 sig_type=std_logic lab=G4}
N 960 -30 960 0 {lab=G4}
N 960 0 960 30 {lab=G4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M4
l="tcleval($\{switch_length\}u)"
w="tcleval($\{switch_width\}u)"
ng="tcleval($switch_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -30 0 1 {name=l20 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 1080 30 0 1 {name=l21 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1080 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 -60 2 0 {name=C4
model=cap_cmim
w="tcleval($\{coupling_width\}u)"
l="tcleval($\{coupling_length\}u)"
m="tcleval($coupling_count)"
spiceprefix=X
}
C {lab_pin.sym} 960 -90 0 0 {name=l23 sig_type=std_logic lab=LON}
C {sg13g2_pr/rppd.sym} 960 60 0 0 {name=R4
w="tcleval($\{bias_width\}u)"
l="tcleval($\{bias_length\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 90 0 0 {name=l24 sig_type=std_logic lab=VG}
