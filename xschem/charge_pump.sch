v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* charge_pump.sch    Cascoded current-steering charge pump
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=UP}
C {ipin.sym} -600 -770 0 0 {name=p2 lab=UPB}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=DN}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=DNB}
C {iopin.sym} -600 -680 0 1 {name=p5 lab=OUT}
C {iopin.sym} -600 -650 0 1 {name=p6 lab=IREF}
C {iopin.sym} -600 -620 0 1 {name=p7 lab=VDD}
C {iopin.sym} -600 -590 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l="tcleval($\{cp_nsrc_length\}u)"
w="tcleval($\{cp_nsrc_width\}u)"
ng="tcleval($cp_nsrc_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NX}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN2
l="tcleval($\{cp_ncas_length\}u)"
w="tcleval($\{cp_ncas_width\}u)"
ng="tcleval($cp_ncas_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=NX}
C {lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN3
l="tcleval($\{cp_nsrc_length\}u)"
w="tcleval($\{cp_nsrc_width\}u)"
ng="tcleval($cp_nsrc_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MN4
l="tcleval($\{cp_ncas_length\}u)"
w="tcleval($\{cp_ncas_width\}u)"
ng="tcleval($cp_ncas_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l13 sig_type=std_logic lab=DNX}
C {lab_pin.sym} 320 -170 0 1 {name=l14 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 320 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -200 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN5
l="tcleval($\{cp_nsrc_length\}u)"
w="tcleval($\{cp_nsrc_width\}u)"
ng="tcleval($cp_nsrc_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=NY}
C {lab_pin.sym} 620 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MN6
l="tcleval($\{cp_ncas_length\}u)"
w="tcleval($\{cp_ncas_width\}u)"
ng="tcleval($cp_ncas_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l21 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 620 -170 0 1 {name=l22 sig_type=std_logic lab=NY}
C {lab_pin.sym} 620 -200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -200 0 0 {name=l24 sig_type=std_logic lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MN7
l="tcleval($\{cp_nswitch_length\}u)"
w="tcleval($\{cp_nswitch_width\}u)"
ng="tcleval($cp_nswitch_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 -170 0 1 {name=l26 sig_type=std_logic lab=DNX}
C {lab_pin.sym} 920 -200 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -200 0 0 {name=l28 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MN8
l="tcleval($\{cp_nswitch_length\}u)"
w="tcleval($\{cp_nswitch_width\}u)"
ng="tcleval($cp_nswitch_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1220 -170 0 1 {name=l30 sig_type=std_logic lab=DNX}
C {lab_pin.sym} 1220 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -200 0 0 {name=l32 sig_type=std_logic lab=DNB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP1
l="tcleval($\{cp_psrc_length\}u)"
w="tcleval($\{cp_psrc_width\}u)"
ng="tcleval($cp_psrc_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -670 0 1 {name=l46 sig_type=std_logic lab=PX}
C {lab_pin.sym} 20 -700 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=l48 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP2
l="tcleval($\{cp_pcas_length\}u)"
w="tcleval($\{cp_pcas_width\}u)"
ng="tcleval($cp_pcas_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l49 sig_type=std_logic lab=PX}
C {lab_pin.sym} 20 -470 0 1 {name=l50 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -500 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l52 sig_type=std_logic lab=PCAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MP3
l="tcleval($\{cp_psrc_length\}u)"
w="tcleval($\{cp_psrc_width\}u)"
ng="tcleval($cp_psrc_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -730 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -670 0 1 {name=l54 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 320 -700 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -700 0 0 {name=l56 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MP4
l="tcleval($\{cp_pcas_length\}u)"
w="tcleval($\{cp_pcas_width\}u)"
ng="tcleval($cp_pcas_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -530 0 1 {name=l57 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 320 -470 0 1 {name=l58 sig_type=std_logic lab=UPX}
C {lab_pin.sym} 320 -500 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l60 sig_type=std_logic lab=PCAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MP5
l="tcleval($\{cp_pswitch_length\}u)"
w="tcleval($\{cp_pswitch_width\}u)"
ng="tcleval($cp_pswitch_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -530 0 1 {name=l61 sig_type=std_logic lab=UPX}
C {lab_pin.sym} 920 -470 0 1 {name=l62 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 -500 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -500 0 0 {name=l64 sig_type=std_logic lab=UPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MP6
l="tcleval($\{cp_pswitch_length\}u)"
w="tcleval($\{cp_pswitch_width\}u)"
ng="tcleval($cp_pswitch_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -530 0 1 {name=l65 sig_type=std_logic lab=UPX}
C {lab_pin.sym} 1220 -470 0 1 {name=l66 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1220 -500 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l68 sig_type=std_logic lab=UP}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=RBN
w="tcleval($\{cp_nbias_width\}u)"
l="tcleval($\{cp_nbias_length\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -130 0 0 {name=l77 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -300 -70 0 0 {name=l78 sig_type=std_logic lab=NBIAS}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=RBP
w="tcleval($\{cp_pbias_width\}u)"
l="tcleval($\{cp_pbias_length\}u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -630 0 0 {name=l79 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -300 -570 0 0 {name=l80 sig_type=std_logic lab=PCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MN9
l="tcleval($\{cp_pair_length\}u)"
w="tcleval($\{cp_pair_width\}u)"
ng="tcleval($cp_pair_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -230 0 1 {name=l82 sig_type=std_logic lab=FOLD1}
C {lab_pin.sym} 1520 -170 0 1 {name=l83 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 1520 -200 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -200 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MN10
l="tcleval($\{cp_pair_length\}u)"
w="tcleval($\{cp_pair_width\}u)"
ng="tcleval($cp_pair_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -230 0 1 {name=l86 sig_type=std_logic lab=FOLD2}
C {lab_pin.sym} 1820 -170 0 1 {name=l87 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 1820 -200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -200 0 0 {name=l89 sig_type=std_logic lab=DUMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 0 0 0 {name=MN11
l="tcleval($\{cp_ntail_length\}u)"
w="tcleval($\{cp_ntail_width\}u)"
ng="tcleval($cp_ntail_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -30 0 1 {name=l90 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 1670 30 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 0 0 0 {name=l93 sig_type=std_logic lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN12
l="tcleval($\{cp_load_length\}u)"
w="tcleval($\{cp_load_width\}u)"
ng="tcleval($cp_load_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l94 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2120 30 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l97 sig_type=std_logic lab=MIRROR}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN13
l="tcleval($\{cp_load_length\}u)"
w="tcleval($\{cp_load_width\}u)"
ng="tcleval($cp_load_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l98 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2420 30 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l101 sig_type=std_logic lab=MIRROR}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MN14
l="tcleval($\{cp_nout_length\}u)"
w="tcleval($\{cp_nout_width\}u)"
ng="tcleval($cp_nout_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -30 0 1 {name=l102 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2720 30 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 0 0 0 {name=l105 sig_type=std_logic lab=DRIVE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=MP7
l="tcleval($\{cp_ppair_length\}u)"
w="tcleval($\{cp_ppair_width\}u)"
ng="tcleval($cp_ppair_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -530 0 1 {name=l106 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 2120 -470 0 1 {name=l107 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2120 -500 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -500 0 0 {name=l109 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MP8
l="tcleval($\{cp_ppair_length\}u)"
w="tcleval($\{cp_ppair_width\}u)"
ng="tcleval($cp_ppair_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -530 0 1 {name=l110 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 2420 -470 0 1 {name=l111 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2420 -500 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -500 0 0 {name=l113 sig_type=std_logic lab=DUMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -700 0 0 {name=MP9
l="tcleval($\{cp_ptail_length\}u)"
w="tcleval($\{cp_ptail_width\}u)"
ng="tcleval($cp_ptail_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2270 -730 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2270 -670 0 1 {name=l115 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 2270 -700 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2230 -700 0 0 {name=l117 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=MP10
l="tcleval($\{cp_outmirror_length\}u)"
w="tcleval($\{cp_outmirror_width\}u)"
ng="tcleval($cp_outmirror_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -730 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -670 0 1 {name=l119 sig_type=std_logic lab=FOLD1}
C {lab_pin.sym} 1520 -700 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -700 0 0 {name=l121 sig_type=std_logic lab=FOLD1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=MP11
l="tcleval($\{cp_dumpmirror_length\}u)"
w="tcleval($\{cp_dumpmirror_width\}u)"
ng="tcleval($cp_dumpmirror_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -730 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -670 0 1 {name=l123 sig_type=std_logic lab=FOLD2}
C {lab_pin.sym} 1820 -700 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -700 0 0 {name=l125 sig_type=std_logic lab=FOLD2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MP12
l="tcleval($\{cp_outmirror_length\}u)"
w="tcleval($\{cp_outmirror_width\}u)"
ng="tcleval($cp_outmirror_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -530 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -470 0 1 {name=l127 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1520 -500 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -500 0 0 {name=l129 sig_type=std_logic lab=FOLD1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MP13
l="tcleval($\{cp_dumpmirror_length\}u)"
w="tcleval($\{cp_dumpmirror_width\}u)"
ng="tcleval($cp_dumpmirror_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -530 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -470 0 1 {name=l131 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 1820 -500 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -500 0 0 {name=l133 sig_type=std_logic lab=FOLD2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -700 0 0 {name=MP14
l="tcleval($\{cp_pout_length\}u)"
w="tcleval($\{cp_pout_width\}u)"
ng="tcleval($cp_pout_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -730 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -670 0 1 {name=l135 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2720 -700 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 -700 0 0 {name=l137 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/cap_cmim.sym} 3000 -300 0 0 {name=CC
model=cap_cmim
w="tcleval($\{cp_ccomp_width\}u)"
l="tcleval($\{cp_ccomp_length\}u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 3000 -330 0 0 {name=l138 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 3000 -270 0 0 {name=l139 sig_type=std_logic lab=DUMP}
