v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* lock.sch    PLL lock with a behavioural VCO and divider
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Supply and pump reference} -900 -420 0 0 0.3 0.3 {}
C {vsource.sym} -860 -300 0 0 {name=VDD value="tcleval(dc \{vdd\})"}
C {lab_pin.sym} -860 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -860 -270 0 0 {name=g1 lab=0}
C {isource.sym} -760 -300 0 0 {name=IREF value="tcleval(dc $cp_iref)"}
C {lab_pin.sym} -760 -330 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -760 -270 0 0 {name=l3 sig_type=std_logic lab=iref}
T {Phase detector outputs, through ammeters} -900 -200 0 0 0.3 0.3 {}
C {ammeter.sym} -860 -100 0 0 {name=VUP savecurrent=false}
C {lab_pin.sym} -860 -130 0 0 {name=l13 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} -860 -70 0 0 {name=l14 sig_type=std_logic lab=up}
C {ammeter.sym} -760 -100 0 0 {name=VUPB savecurrent=false}
C {lab_pin.sym} -760 -130 0 0 {name=l15 sig_type=std_logic lab=upb_drive}
C {lab_pin.sym} -760 -70 0 0 {name=l16 sig_type=std_logic lab=upb}
C {ammeter.sym} -660 -100 0 0 {name=VDN savecurrent=false}
C {lab_pin.sym} -660 -130 0 0 {name=l17 sig_type=std_logic lab=dn_drive}
C {lab_pin.sym} -660 -70 0 0 {name=l18 sig_type=std_logic lab=dn}
C {ammeter.sym} -560 -100 0 0 {name=VDNB savecurrent=false}
C {lab_pin.sym} -560 -130 0 0 {name=l19 sig_type=std_logic lab=dnb_drive}
C {lab_pin.sym} -560 -70 0 0 {name=l20 sig_type=std_logic lab=dnb}
C {charge_pump.sym} 200 -180 0 0 {name=x1}
C {lab_pin.sym} 120 -240 0 0 {name=l5 sig_type=std_logic lab=up}
C {lab_pin.sym} 120 -220 0 0 {name=l6 sig_type=std_logic lab=upb}
C {lab_pin.sym} 120 -160 0 0 {name=l7 sig_type=std_logic lab=dn}
C {lab_pin.sym} 120 -140 0 0 {name=l8 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 280 -180 0 1 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 280 -140 0 1 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 200 -280 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {gnd.sym} 200 -80 0 0 {name=g3 lab=0}
C {loop_filter.sym} 420 -180 0 0 {name=x2}
C {lab_pin.sym} 420 -240 0 0 {name=l12 sig_type=std_logic lab=vctrl}
C {gnd.sym} 420 -120 0 0 {name=g4 lab=0}
C {code_shown.sym} -900 100 0 0 {name=VCO only_toplevel=true
value="tcleval(* VCO and divider as one integrator of the divided phase against the
* reference, in cycles, so that its value stays small and exact. Reference and
* divider edges are the same steep smooth step at each whole phase.
BREF ref 0 v = \{vdd / 2\} * (1 + tanh(200 * sin(6.283185307179586 * $reference_freq * (time - 1.025n))))
CREF ref 0 1n
BPHASE 0 perr i = \{1e-9 / $division\} * ($lo_freq + \{kvco\} * (v(vctrl) - \{vdd / 2\})) - [expr \{1e-9 * $reference_freq\}]
CPHASE perr 0 1n
BDIV div 0 v = \{vdd / 2\} * (1 + tanh(200 * sin(6.283185307179586 * ($reference_freq * (time - 1.025n) + v(perr)))))
CDIV div 0 1n
* The gain as a node voltage in Hz/V, so that the record carries it
BGAIN vco_gain 0 v = \{kvco\}
)"}
C {code_shown.sym} -900 350 0 0 {name=PFD only_toplevel=true
value=".model edge adc_bridge(in_low=\{vdd / 2\} in_high=\{vdd / 2\} rise_delay=1p fall_delay=1p)
.model high d_pullup(load=1f)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model reset d_and(rise_delay=300p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=\{vdd\} t_rise=50p t_fall=50p)
AEDGE [ref div] [ref_d div_d] edge
AHIGH one high
AUP one ref_d null clear up_d upb_d flop
ADN one div_d null clear dn_d dnb_d flop
ACLEAR [up_d dn_d] clear reset
ADRIVE [up_d upb_d dn_d dnb_d] [up_drive upb_drive dn_drive dnb_drive] drive"}
C {code_shown.sym} 420 0 0 0 {name=CONTROL only_toplevel=true
value="tcleval(* The filter starts at the control voltage that puts the VCO 3 % below the LO.
.ic v(vctrl) = \{vdd / 2 - 0.03 * $lo_freq / kvco\} v(x2.mid) = \{vdd / 2 - 0.03 * $lo_freq / kvco\} v(perr) = 0
* The phase detector sees an edge at the first time point past it, so the
* largest step is 1/400 of the reference period and never over 50 ps.
.control
tran 50p 20u 0 [expr \{min(50e-12, 1.0 / (400 * $reference_freq))\}]
linearize v(perr) v(vctrl) v(vco_gain)
let divided = $reference_freq * (time - 1.025e-9) + v(perr)
wrdata lock.txt divided v(perr) v(vctrl) v(vco_gain)
.endc
)"}
