* ideal_leakage.spice    Known LO-to-IF capacitors for the leakage bench test
.param ideal_to_ifp = 10f
.param ideal_to_ifn = 3f
.param ideal_load = 1k
.subckt downconverter RFP RFN LOIP LOIN LOQP LOQN VG IFP IFN VSS
rrfp RFP VSS 1meg
rrfn RFN VSS 1meg
rlo2 LOIN VSS 1meg
rlo3 LOQP VSS 1meg
rlo4 LOQN VSS 1meg
rvg  VG VSS 1meg
cp LOIP IFP {ideal_to_ifp}
cn LOIP IFN {ideal_to_ifn}
rlp IFP VSS {ideal_load}
rln IFN VSS {ideal_load}
.ends downconverter
