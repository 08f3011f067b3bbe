* ideal_switching.spice    Single ideal switching ring into a resistive load
* Four ideal switches commute the RF port by the sign of the I LO; the IF pins
* carry the load, and the Q LO pins are left on resistors only.
.param ideal_load = 200
.model ideal_switch sw vt=0 vh=0 ron=1m roff=1g
.subckt downconverter RFP RFN LOIP LOIN LOQP LOQN VG IFP IFN VSS
rlo1 LOIP VSS 1meg
rlo2 LOIN VSS 1meg
rlo3 LOQP VSS 1meg
rlo4 LOQN VSS 1meg
rvg  VG VSS 1meg
s1 RFP IFP LOIP LOIN ideal_switch
s2 RFN IFN LOIP LOIN ideal_switch
s3 RFP IFN LOIN LOIP ideal_switch
s4 RFN IFP LOIN LOIP ideal_switch
rlp IFP VSS {ideal_load}
rln IFN VSS {ideal_load}
.ends downconverter
