* hand_sum.spice    Two nets with rc pieces, summed by hand
.subckt pair A B VSS
X0 A B VSS sg13_lv_nmos w=1u l=0.13u
R0 A A__1 10
R1 A__1 a__2 10
R2 B B__1 10
C0 A VSS 1.5f
C1 A__1 VSS 2e-15
C2 a__2 B 0.25fF
C3 A A__1 7f
C4 B VSS 3.0e-15 $ to ground
C5 A__2 b__1 500a
C6 AB VSS 9f
C7 A_1 VSS 9f
C8 B
+ VSS 0.001p
.ends pair
