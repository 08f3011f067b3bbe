v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* current_match.sch    Charge pump currents and DUMP over the window
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Supply and reference} -900 -420 0 0 0.3 0.3 {}
C {vsource.sym} -860 -300 0 0 {name=VDD value="tcleval(dc \{vdd\})"}
C {lab_pin.sym} -860 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -860 -270 0 0 {name=g1 lab=0}
C {isource.sym} -760 -300 0 0 {name=IREF value="tcleval(dc $cp_iref)"}
C {lab_pin.sym} -760 -330 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -760 -270 0 0 {name=l3 sig_type=std_logic lab=iref}
T {Pump controls, one side on} -900 -200 0 0 0.3 0.3 {}
C {vsource.sym} -860 -100 0 0 {name=VUP value="tcleval(dc \{vdd*up_on\})"}
C {lab_pin.sym} -860 -130 0 0 {name=l4 sig_type=std_logic lab=up}
C {gnd.sym} -860 -70 0 0 {name=g2 lab=0}
C {vsource.sym} -760 -100 0 0 {name=VUPB value="tcleval(dc \{vdd*(1-up_on)\})"}
C {lab_pin.sym} -760 -130 0 0 {name=l5 sig_type=std_logic lab=upb}
C {gnd.sym} -760 -70 0 0 {name=g3 lab=0}
C {vsource.sym} -660 -100 0 0 {name=VDN value="tcleval(dc \{vdd*dn_on\})"}
C {lab_pin.sym} -660 -130 0 0 {name=l6 sig_type=std_logic lab=dn}
C {gnd.sym} -660 -70 0 0 {name=g4 lab=0}
C {vsource.sym} -560 -100 0 0 {name=VDNB value="tcleval(dc \{vdd*(1-dn_on)\})"}
C {lab_pin.sym} -560 -130 0 0 {name=l7 sig_type=std_logic lab=dnb}
C {gnd.sym} -560 -70 0 0 {name=g5 lab=0}
T {OUT held at a fraction of vdd} -900 20 0 0 0.3 0.3 {}
C {vsource.sym} -860 140 0 0 {name=VFRAC value="dc 0.5"}
C {lab_pin.sym} -860 110 0 0 {name=l8 sig_type=std_logic lab=frac}
C {gnd.sym} -860 170 0 0 {name=g6 lab=0}
C {vcvs.sym} -760 140 0 0 {name=EOUT value="tcleval(\{vdd\})"}
C {lab_pin.sym} -760 110 0 0 {name=l9 sig_type=std_logic lab=drive}
C {gnd.sym} -760 170 0 0 {name=g7 lab=0}
C {lab_pin.sym} -800 120 0 0 {name=l19 sig_type=std_logic lab=frac}
C {gnd.sym} -800 160 0 0 {name=g9 lab=0}
C {ammeter.sym} -660 140 0 0 {name=VMEAS}
C {lab_pin.sym} -660 110 0 0 {name=l10 sig_type=std_logic lab=drive}
C {lab_pin.sym} -660 170 0 0 {name=l11 sig_type=std_logic lab=out}
C {charge_pump.sym} 200 -180 0 0 {name=x1}
C {lab_pin.sym} 120 -240 0 0 {name=l12 sig_type=std_logic lab=up}
C {lab_pin.sym} 120 -220 0 0 {name=l13 sig_type=std_logic lab=upb}
C {lab_pin.sym} 120 -160 0 0 {name=l14 sig_type=std_logic lab=dn}
C {lab_pin.sym} 120 -140 0 0 {name=l15 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 280 -180 0 1 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -140 0 1 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 200 -280 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {gnd.sym} 200 -80 0 0 {name=g8 lab=0}
C {code_shown.sym} 420 -300 0 0 {name=SIDES only_toplevel=true
value=".param up_on = 1
.param dn_on = 0
* An ideal IREF can drive the first operating point of a sweep to a
* non-physical solution, so IREF starts near its working level.
.nodeset v(iref) = 0.45
* The ammeter's own save line would drop every other vector
.save i(vmeas) v(x1.dump) v(out)"}
C {code_shown.sym} 420 -180 0 0 {name=CONTROL only_toplevel=true
value=".control
dc vfrac 0.25 0.75 0.005
wrdata up.txt i(vmeas)
wrdata dump_up.txt v(x1.dump) v(out)
alterparam up_on = 0
alterparam dn_on = 1
reset
dc vfrac 0.25 0.75 0.005
wrdata down.txt i(vmeas)
wrdata dump_down.txt v(x1.dump) v(out)
.endc"}
