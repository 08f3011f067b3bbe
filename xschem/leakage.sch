v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* leakage.sch    LO-to-IF leakage testbench
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {RF source silent and terminated} -900 -420 0 0 0.3 0.3 {}
C {vsource.sym} -860 -300 0 0 {name=VRFP value="tcleval(dc 0 sin(0 \{14.142e-3*tone_rf\} $rf_freq 0 0 0))"}
C {lab_pin.sym} -860 -330 0 0 {name=l1 sig_type=std_logic lab=tone_p}
C {gnd.sym} -860 -270 0 0 {name=g1 lab=0}
C {vsource.sym} -760 -300 0 0 {name=VIMP value="tcleval(dc 0 sin(0 \{14.142e-3*tone_image\} $image_freq 0 0 0))"}
C {lab_pin.sym} -760 -330 0 0 {name=l2 sig_type=std_logic lab=rf_sp}
C {lab_pin.sym} -760 -270 0 0 {name=l3 sig_type=std_logic lab=tone_p}
C {res.sym} -660 -300 0 0 {name=RSP value=50 m=1}
C {lab_pin.sym} -660 -330 0 0 {name=l4 sig_type=std_logic lab=rf_sp}
C {lab_pin.sym} -660 -270 0 0 {name=l5 sig_type=std_logic lab=rf_cp}
C {capa.sym} -560 -300 0 0 {name=CSP value=100p m=1}
C {lab_pin.sym} -560 -330 0 0 {name=l6 sig_type=std_logic lab=rf_cp}
C {lab_pin.sym} -560 -270 0 0 {name=l7 sig_type=std_logic lab=rfp}
C {vsource.sym} -860 -140 0 0 {name=VRFN value="tcleval(dc 0 sin(0 \{14.142e-3*tone_rf\} $rf_freq 0 0 180))"}
C {lab_pin.sym} -860 -170 0 0 {name=l8 sig_type=std_logic lab=tone_n}
C {gnd.sym} -860 -110 0 0 {name=g2 lab=0}
C {vsource.sym} -760 -140 0 0 {name=VIMN value="tcleval(dc 0 sin(0 \{14.142e-3*tone_image\} $image_freq 0 0 180))"}
C {lab_pin.sym} -760 -170 0 0 {name=l9 sig_type=std_logic lab=rf_sn}
C {lab_pin.sym} -760 -110 0 0 {name=l10 sig_type=std_logic lab=tone_n}
C {res.sym} -660 -140 0 0 {name=RSN value=50 m=1}
C {lab_pin.sym} -660 -170 0 0 {name=l11 sig_type=std_logic lab=rf_sn}
C {lab_pin.sym} -660 -110 0 0 {name=l12 sig_type=std_logic lab=rf_cn}
C {capa.sym} -560 -140 0 0 {name=CSN value=100p m=1}
C {lab_pin.sym} -560 -170 0 0 {name=l13 sig_type=std_logic lab=rf_cn}
C {lab_pin.sym} -560 -110 0 0 {name=l14 sig_type=std_logic lab=rfn}
T {LO drive, Q lagging I} -900 -20 0 0 0.3 0.3 {}
C {vsource.sym} -860 100 0 0 {name=VLOIP value="tcleval(dc 0 sin(0 \{vdd/2\} $lo_freq 0 0 90))"}
C {lab_pin.sym} -860 70 0 0 {name=l15 sig_type=std_logic lab=lo_ip_source}
C {gnd.sym} -860 130 0 0 {name=g3 lab=0}
C {res.sym} -760 100 0 0 {name=RLOIP value=50 m=1}
C {lab_pin.sym} -760 70 0 0 {name=l16 sig_type=std_logic lab=lo_ip_source}
C {lab_pin.sym} -760 130 0 0 {name=l17 sig_type=std_logic lab=loip}
C {vsource.sym} -660 100 0 0 {name=VLOIN value="tcleval(dc 0 sin(0 \{vdd/2\} $lo_freq 0 0 270))"}
C {lab_pin.sym} -660 70 0 0 {name=l18 sig_type=std_logic lab=lo_in_source}
C {gnd.sym} -660 130 0 0 {name=g4 lab=0}
C {res.sym} -560 100 0 0 {name=RLOIN value=50 m=1}
C {lab_pin.sym} -560 70 0 0 {name=l19 sig_type=std_logic lab=lo_in_source}
C {lab_pin.sym} -560 130 0 0 {name=l20 sig_type=std_logic lab=loin}
C {vsource.sym} -460 100 0 0 {name=VLOQP value="tcleval(dc 0 sin(0 \{vdd/2\} $lo_freq 0 0 0))"}
C {lab_pin.sym} -460 70 0 0 {name=l21 sig_type=std_logic lab=lo_qp_source}
C {gnd.sym} -460 130 0 0 {name=g5 lab=0}
C {res.sym} -360 100 0 0 {name=RLOQP value=50 m=1}
C {lab_pin.sym} -360 70 0 0 {name=l22 sig_type=std_logic lab=lo_qp_source}
C {lab_pin.sym} -360 130 0 0 {name=l23 sig_type=std_logic lab=loqp}
C {vsource.sym} -260 100 0 0 {name=VLOQN value="tcleval(dc 0 sin(0 \{vdd/2\} $lo_freq 0 0 180))"}
C {lab_pin.sym} -260 70 0 0 {name=l24 sig_type=std_logic lab=lo_qn_source}
C {gnd.sym} -260 130 0 0 {name=g6 lab=0}
C {res.sym} -160 100 0 0 {name=RLOQN value=50 m=1}
C {lab_pin.sym} -160 70 0 0 {name=l25 sig_type=std_logic lab=lo_qn_source}
C {lab_pin.sym} -160 130 0 0 {name=l26 sig_type=std_logic lab=loqn}
C {vsource.sym} -860 260 0 0 {name=VG value="tcleval(dc \{$vg_fraction*vdd\})"}
C {lab_pin.sym} -860 230 0 0 {name=l27 sig_type=std_logic lab=vg}
C {gnd.sym} -860 290 0 0 {name=g7 lab=0}
C {downconverter.sym} 200 -180 0 0 {name=x1}
C {lab_pin.sym} 100 -280 0 0 {name=l28 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 100 -260 0 0 {name=l29 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 100 -200 0 0 {name=l30 sig_type=std_logic lab=loip}
C {lab_pin.sym} 100 -180 0 0 {name=l31 sig_type=std_logic lab=loin}
C {lab_pin.sym} 100 -160 0 0 {name=l32 sig_type=std_logic lab=loqp}
C {lab_pin.sym} 100 -140 0 0 {name=l33 sig_type=std_logic lab=loqn}
C {lab_pin.sym} 100 -80 0 0 {name=l34 sig_type=std_logic lab=vg}
C {lab_pin.sym} 300 -280 0 1 {name=l35 sig_type=std_logic lab=ifp}
C {lab_pin.sym} 300 -260 0 1 {name=l36 sig_type=std_logic lab=ifn}
C {gnd.sym} 200 -40 0 0 {name=g8 lab=0}
T {IF loads} 420 -420 0 0 0.3 0.3 {}
C {capa.sym} 460 -300 0 0 {name=CIFP value=50f m=1}
C {lab_pin.sym} 460 -330 0 0 {name=l37 sig_type=std_logic lab=ifp}
C {gnd.sym} 460 -270 0 0 {name=g9 lab=0}
C {capa.sym} 560 -300 0 0 {name=CIFN value=50f m=1}
C {lab_pin.sym} 560 -330 0 0 {name=l38 sig_type=std_logic lab=ifn}
C {gnd.sym} 560 -270 0 0 {name=g10 lab=0}
C {code_shown.sym} 420 -120 0 0 {name=TONES only_toplevel=true
value=".param tone_rf    = 0
.param tone_image = 0"}
C {code_shown.sym} 420 0 0 0 {name=CONTROL only_toplevel=true
value="tcleval(.control
tran [format %.12gp [expr \{1e12/$frame_freq/round(2e11/$frame_freq)\}]] [format %.12gn [expr \{3e9/$frame_freq\}]] [format %.12gn [expr \{2e9/$frame_freq\}]] [format %.12gp [expr \{1e12/$frame_freq/round(2e11/$frame_freq)\}]]
linearize
wrdata leakage.txt v(ifp) v(ifn) v(loip)
.endc
)"}
