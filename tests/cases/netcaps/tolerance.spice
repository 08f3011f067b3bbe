* tolerance.spice    Groups of three nets either side of 2 % from their mean
.subckt groups VSS
C0 p0 VSS 100f
C1 p1 VSS 100f
C2 p2 VSS 103.0f
C3 q0 VSS 100f
C4 q1 VSS 100f
C5 q2 VSS 103.05f
C6 r0 VSS 103.05f
C7 r1 VSS 100f
C8 r2 VSS 100f
C9 s0 VSS 97.0f
C10 s1 VSS 100f
C11 s2 VSS 100f
C12 t0 VSS 100f
C13 t1 VSS 100f
C14 t2 VSS 97.1f
.ends groups
