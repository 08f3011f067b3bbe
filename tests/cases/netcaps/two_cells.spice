* two_cells.spice    The same net name in two subcircuits
.subckt first A VSS
C0 A VSS 1f
.ends first
.subckt second A VSS
C0 A VSS 2f
.ends second
