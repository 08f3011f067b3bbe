v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* downconverter.sch    Image-reject downconverter top level
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {The Q mixer's IF labels follow q_swap in sizes.tcl, with its IFP on IN1 for 0 and on IN3 for 1.} -240 240 0 0 0.3 0.3 {}
C {iopin.sym} -240 -140 0 1 {name=p1 lab=RFP}
C {iopin.sym} -240 -110 0 1 {name=p2 lab=RFN}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=LOIP}
C {ipin.sym} -240 -50 0 0 {name=p4 lab=LOIN}
C {ipin.sym} -240 -20 0 0 {name=p5 lab=LOQP}
C {ipin.sym} -240 10 0 0 {name=p6 lab=LOQN}
C {ipin.sym} -240 40 0 0 {name=p7 lab=VG}
C {iopin.sym} -240 70 0 1 {name=p8 lab=IFP}
C {iopin.sym} -240 100 0 1 {name=p9 lab=IFN}
C {iopin.sym} -240 130 0 1 {name=p10 lab=VSS}
C {ring_mixer.sym} 100 -40 0 0 {name=XI}
C {lab_pin.sym} 20 -100 0 0 {name=l1 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 20 -80 0 0 {name=l2 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 20 -20 0 0 {name=l3 sig_type=std_logic lab=LOIP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=LOIN}
C {lab_pin.sym} 180 -100 0 1 {name=l5 sig_type=std_logic lab=IN0}
C {lab_pin.sym} 180 -80 0 1 {name=l6 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 100 -140 0 0 {name=l7 sig_type=std_logic lab=VG}
C {lab_pin.sym} 100 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {ring_mixer.sym} 100 200 0 0 {name=XQ}
C {lab_pin.sym} 20 140 0 0 {name=l9 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 20 160 0 0 {name=l10 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 20 220 0 0 {name=l11 sig_type=std_logic lab=LOQP}
C {lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=LOQN}
C {lab_pin.sym} 180 140 0 1 {name=l13 sig_type=std_logic lab="tcleval([dict get \{0 IN1 1 IN3\} $q_swap])"}
C {lab_pin.sym} 180 160 0 1 {name=l14 sig_type=std_logic lab="tcleval([dict get \{0 IN3 1 IN1\} $q_swap])"}
C {lab_pin.sym} 100 100 0 0 {name=l15 sig_type=std_logic lab=VG}
C {lab_pin.sym} 100 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {polyphase_filter.sym} 420 40 0 0 {name=XF}
C {lab_pin.sym} 340 -20 0 0 {name=l17 sig_type=std_logic lab=IN0}
C {lab_pin.sym} 340 20 0 0 {name=l18 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 340 60 0 0 {name=l19 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 340 100 0 0 {name=l20 sig_type=std_logic lab=IN3}
C {lab_pin.sym} 500 -20 0 1 {name=l21 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 500 20 0 1 {name=l22 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 500 60 0 1 {name=l23 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 500 100 0 1 {name=l24 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 420 160 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 660 -60 0 0 {name=R1
w="tcleval($\{return_width\}u)"
l="tcleval($\{return_length\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 -90 0 0 {name=l26 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 660 -30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 760 -60 0 0 {name=R2
w="tcleval($\{return_width\}u)"
l="tcleval($\{return_length\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 760 -90 0 0 {name=l28 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 760 -30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 80 0 0 {name=C1
model=cap_cmim
w="tcleval($\{dummy_width\}u)"
l="tcleval($\{dummy_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 660 50 0 0 {name=l30 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 660 110 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 80 0 0 {name=C2
model=cap_cmim
w="tcleval($\{dummy_width\}u)"
l="tcleval($\{dummy_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 760 50 0 0 {name=l32 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 760 110 0 0 {name=l33 sig_type=std_logic lab=VSS}
