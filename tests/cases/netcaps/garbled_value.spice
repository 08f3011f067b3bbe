* garbled_value.spice    A capacitor whose value is no number
.subckt cell A VSS
C0 A VSS 1.5f
C1 A VSS 1.2.3f
.ends cell
