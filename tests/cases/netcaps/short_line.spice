* short_line.spice    A capacitor line without its value
.subckt cell A VSS
C0 A VSS 1.5f
C1 A VSS
.ends cell
