* wiring capacitances of a small differential cell, for the matching bench's tests
.subckt other fp fn
C0 fp fn 99f
.ends other
.subckt pairs fp fn gp gn clamp vss
C0 fp vss 10f
C1 fn vss 10f
C2 fp gp 2f
C3 fn gn 2f
C4 fp clamp 3f
C5 fn clamp
+ 1f
C6 gp vss 5f
C7 gn vss 5e-15
C8 fp gn 0.5f
C9 fp fn 4f
.ends pairs
