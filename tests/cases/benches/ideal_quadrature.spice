* ideal_quadrature.spice    Behavioural image-reject downconverter for bench tests
* Ideal multipliers feed a one-stage RC polyphase filter with its notch exactly on
* the IF; the Q path carries a set gain error and an extra LO lag in degrees.
.param ideal_gain_error = 0
.param ideal_phase_error = 0
.param ideal_if = 300e6
.param ideal_lo_peak = 0.6
.param ideal_r = 1000
.param ideal_pi = 3.141592653589793
.subckt downconverter RFP RFN LOIP LOIN LOQP LOQN VG IFP IFN VSS
rrfp RFP VSS 1meg
rrfn RFN VSS 1meg
rlo1 LOIP VSS 1meg
rlo2 LOIN VSS 1meg
rlo3 LOQP VSS 1meg
rlo4 LOQN VSS 1meg
rvg  VG VSS 1meg
bi   in0 VSS v = (v(RFP) - v(RFN)) * (v(LOIP) - v(LOIN)) / (2 * ideal_lo_peak)
bq   in1 VSS v = (1 + ideal_gain_error) * (v(RFP) - v(RFN)) / (2 * ideal_lo_peak)
+              * ((v(LOQP) - v(LOQN)) * cos(ideal_phase_error * ideal_pi / 180)
+                 - (v(LOIP) - v(LOIN)) * sin(ideal_phase_error * ideal_pi / 180))
bi2  in2 VSS v = -v(in0, VSS)
bq2  in3 VSS v = -v(in1, VSS)
r0 in0 out0 {ideal_r}
r1 in1 out1 {ideal_r}
r2 in2 out2 {ideal_r}
r3 in3 out3 {ideal_r}
c0 in3 out0 {1 / (2 * ideal_pi * ideal_if * ideal_r)}
c1 in0 out1 {1 / (2 * ideal_pi * ideal_if * ideal_r)}
c2 in1 out2 {1 / (2 * ideal_pi * ideal_if * ideal_r)}
c3 in2 out3 {1 / (2 * ideal_pi * ideal_if * ideal_r)}
eifp IFP VSS out0 VSS 1
eifn IFN VSS out2 VSS 1
.ends downconverter
